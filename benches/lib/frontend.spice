* AURIM bench front end

* header replica sense device
.subckt sense_source DRAIN REF DOMAIN
XMREF REF REF DOMAIN DOMAIN sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6  $ bench mirror diode, same size as the sense device
XMSENSE DRAIN REF DOMAIN DOMAIN sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.6 ps=200.6  $ VSG about 0.25 V over threshold at 200 uA
.ends

* PD driver from the controller
.subckt pd_driver IN OUT VDIG
Xbuffer IN 0 0 VDIG VDIG OUT sky130_fd_sc_hd__buf_2
.ends

* ADC sampling capacitor
.subckt adc_load VOUT
XC VOUT 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF
.ends
