* AURIM PMOS fold
.subckt aurim_fold X LOAD VCASP PD_B VDDA VSS

* diode-side main, eight fingers
XMD1 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58  $ 1400 um^2 a side: ratio sigma 0.39 % at 46.5 uA and tt, X at 0.43 V with 93 uA at ss
XMD2 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD3 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD4 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD5 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD6 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD7 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMD8 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* output main, eight fingers
XMO1 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58  $ area from L, not W: the PB junction carries VCASP ripple into LOAD
XMO2 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO3 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO4 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO5 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO6 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO7 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMO8 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1.75 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* cascodes
* Keep L off 0.5 to 0.6 um. The model bins there add impact-ionisation current at LOAD.
XCD X VCASP PA VDDA sky130_fd_pr__pfet_01v8 L=0.25 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ L 0.25 for low VSG: the mains keep 95 mV over VDSAT at ss, which holds their gate-drain capacitance down
XCO LOAD VCASP PB VDDA sky130_fd_pr__pfet_01v8 L=0.25 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ W 25 keeps the LOAD junction small

* supply feedthrough cancellation
* X follows VDDA, so its capacitance to VSS draws a ripple current that the mains copy into LOAD.
* PB follows VDDA the same way, and this branch draws a matching current out of the output side
* before it reaches LOAD. The resistor rolls the branch off above the fold's own pole near
* 10 MHz, where the copy at X has stopped, so the 100 MHz rejection is kept.
XCcancel PBC VSS sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66  $ 150 fF, about two thirds of X's own to VSS, so it never over-cancels
XRcancel PB PBC VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ about 95 kohm, 11 MHz with the capacitor

* power-down pull-up
XSW X PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long: off-state leakage into X stays at pA
.ends
