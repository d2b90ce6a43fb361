* Two-stack mirror for the gradient command
* A reference stack at x = -10 um, an output stack at x = +10 um and a dummy stack at 0,
* all in one row. The middle nets carry each other's group letters, and one device has its
* drain and source swapped, so that only positions and connections can give the right answer.

.subckt aurim_mirror SENSE OUT TRACK VCASN CLAMP VSS
X7 S_O_m1p0 SENSE VSS VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=3
X3 SENSE VCASN S_O_m1p0 VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.5
X0 VSS SENSE S_R_p1p0 VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=3
X5 OUT VCASN S_R_p1p0 VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.5
X1 S_D_p0p0 VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=3
X2 VSS VSS S_D_p0p0 VSS sky130_fd_pr__nfet_01v8 ad=17.4 pd=120.58 as=17.4 ps=120.58 w=60 l=0.5
.ends

* ideal neighbours
.subckt aurim_bias PD TRACK VCASN VCASP IBIAS PD_BUF PD_B CLAMP RDY SENSE VBP HOLD VDDA VSS
Vcasn VCASN VSS 1.0
Vtrack TRACK VSS 1.0
Vclamp CLAMP VSS 0
.ends

.subckt aurim_fold X LOAD VCASP PD_B VBP HOLD VDDA VSS
Vx X 0 0.9
Rload LOAD 0 1k
.ends

.subckt aurim_load LOAD VSS
R1 LOAD VSS 4.3k
.ends

.subckt aurim_buffer INP INN OUT IBIAS PD PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS
Rout OUT VSS 10k
.ends
