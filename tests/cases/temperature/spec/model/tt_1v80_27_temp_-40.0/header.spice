* tt_1v80_27 temp=-40.0
.option seed=1
.temp -40.0
.param vdd=1.8
.param vdd_domain=1.8
