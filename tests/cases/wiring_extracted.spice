* Hand-written netlist in the form of an extraction, for the wiring tests
* OUT couples 40 fF to VSS (25f and 15f), 6 fF to SENSE (two pieces, one in p),
* 3.5 fF to VCASN and 0.5 fF to a middle node: 50 fF in all.

.subckt other_cell OUT VSS
C0 OUT VSS 1p
.ends

.subckt aurim_mirror SENSE OUT TRACK VCASN CLAMP VSS
X0 s_o_p5p0 SENSE VSS VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=12.4 as=3.6 ps=24.6 w=12 l=3
X1 OUT VCASN s_o_p5p0 VSS sky130_fd_pr__nfet_01v8 ad=3.6 pd=24.6 as=2.4 ps=12.4 w=12 l=0.5
X2 s_r_p4p0 SENSE VSS VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=12.4 as=3.6 ps=24.6 w=12 l=3
X3 SENSE VCASN s_r_p4p0 VSS sky130_fd_pr__nfet_01v8 ad=3.6 pd=24.6 as=2.4 ps=12.4 w=12 l=0.5
Cw0 OUT VSS 2.5e-14
Cw1 vss out 15f
Cw2 SENSE OUT 4.0e-15
Cw3 OUT
+ SENSE 0.002p
Cw4 OUT VCASN 3.5f
Cw5 OUT s_o_p5p0 5e-16
Cw6 SENSE VSS 3e-14
Cw7 TRACK VSS 1f
Cw8 CLAMP VSS 1f
.ends
