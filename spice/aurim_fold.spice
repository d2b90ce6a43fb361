* AURIM PMOS fold
.subckt aurim_fold X LOAD VCASP PD_B VDDA

* diode-side main, eight fingers
XMD1 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58  $ W/L 600 in all: X at 0.45 V with 93 uA at ss, gain sigma 0.72 %
XMD2 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD3 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD4 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD5 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD6 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD7 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMD8 PA X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* output main, eight fingers
XMO1 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58  $ PB junction grows with W and carries VCASP ripple into LOAD
XMO2 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO3 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO4 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO5 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO6 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO7 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMO8 PB X VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=75 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* cascodes
* Keep L off 0.5 to 0.6 um. The model bins there add impact-ionisation current at LOAD.
XCD X VCASP PA VDDA sky130_fd_pr__pfet_01v8 L=0.45 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ L 0.45 for gm ro, W 60 keeps the LOAD junction small
XCO LOAD VCASP PB VDDA sky130_fd_pr__pfet_01v8 L=0.45 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* power-down pull-up
XSW X PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long: off-state leakage into X stays at pA
.ends
