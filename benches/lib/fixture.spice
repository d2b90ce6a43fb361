* AURIM macro in its bench fixture
.include spice/aurim.spice
.include benches/lib/frontend.spice

* domain and controller supplies
Vdomain domain 0 {vdd_domain}
Vdig vdig 0 {vdd}
Xpd pdin pd vdig pd_driver

* input through the sense device
Xsense sensed ref domain sense_source
Vin sensed iin 0
* CAL low and OT at code 0, which adds no trim current
Xtop iin vout pd vdda 0 0 cmp rdy 0 0 0 0 0 0 0 aurim
Xadc vout adc_load

* load copy for the reference
Icopy 0 copy {100u / 2.15}
Xcopy copy 0 aurim_load
