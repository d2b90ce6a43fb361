# aurim_cal timing constraints

# Clock
set period 500.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# Controller ports
# The controller releases RST_N on CLK, so its recovery and removal are timed like START.
set synchronous [get_ports {START RST_N}]
set_input_delay -max [expr {0.2 * $period}] -clock CLK $synchronous
set_input_delay -min 0.0 -clock CLK $synchronous
set_output_delay -max [expr {0.2 * $period}] -clock CLK [all_outputs]
set_output_delay -min 0.0 -clock CLK [all_outputs]

# Asynchronous inputs
set asynchronous [get_ports {CMP PD RDY}]
set_input_delay 0.0 -clock CLK $asynchronous
# CMP, PD and RDY change at any time and each reaches only its synchroniser's first stage, so the path is bounded
# to a tenth of the period, without the clock's latency, and has no hold check.
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous
