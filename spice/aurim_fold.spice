* AURIM PMOS fold
.subckt aurim_fold X LOAD VCASP PD_B VBP HOLD VDDA VSS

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

* hold control
XHI1 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHI2 HOLD_B HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHB1 HV HOLD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ supply of the hold's bias, off outside the window
XHB5 HV HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ grounds HV outside the window
XHB2 NB VBP HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ core current; small, so it loads VBP little
XHB3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHB4 NB HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feed of the level shift
* Take VF's current from a PMOS mirror in weak inversion: a copy of VBP would need
* 0.3 V and VF comes within 0.25 V of VDDA at ss_1v62_m40.
XHP1 PF NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a fifth of the core current
XHP2 PF PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XHP3 VF PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1:1, saturates at 0.1 V
XHP4 HA PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:8 feeds the sensing device; no narrower, or the ratio drifts
XHP5 PF HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks PF low: the mirror kicks VF, HA and PF up as HOLD rises, so the sink acts at once

* fold replica
XHR0 RS HOLD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHR1 R R RS VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=1 ad=58 as=58 pd=400.58 ps=400.58  $ the 5 uA density: L 0.5 reads 1.7 n UT above L 1.75, enough for the bias overshoot at wake
XHR2 R HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHR3 R NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the feed: half of it through the replica
XHR4 VF VF R VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ level shift, wide for weak inversion and headroom
XHR5 VF HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold sink
* A flipped follower: the sensing device carries the fixed current from HA and the NMOS
* below sinks the rest, so X comes down fast and stops at R. Below R it gives X no more
* than that fixed current, so the mirror takes X over as it conducts.
XHA1 HA HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parked low like PF: a node parked high would feed VSS through the mirror
XHA2 HA VF Y VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same density as the shift: the 1:8 PMOS gives a fifth
XHA3 Y HA YL VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ narrow, so HA and the sensing device's drain sit high
XHA4 YL NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 50 uA brings 12 pF down 0.8 V in 0.2 us
XHW X HOLD Y VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the hold off X as one
.ends
