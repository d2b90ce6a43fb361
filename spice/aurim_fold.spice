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
* X follows VDDA, so its capacitance to nodes that do not (mostly the array's NMOS drain
* junctions and overlap) draws a ripple current that the mains copy into LOAD through the
* fold's own pole. PB follows VDDA the same way, and this branch draws a matching current out
* of the output side before it reaches LOAD: XRC in series with NMOS junctions of the array's
* kind. XRC runs in the fold's own bias, so its conductance tracks the mains' gm and the
* branch's pole follows the fold's pole over corners and temperature.
XRC PBC VCASP PB VDDA sky130_fd_pr__pfet_01v8 L=1 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ W 11: best fit of the fold's pole at ss, tt and ff (W 8 to 16 tried)
XCX0 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drain and source both on PBC, no DC path: 20 of these match the array outputs' junctions and overlap on X
XCX1 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX2 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX3 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX4 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX5 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX6 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX7 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX8 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX9 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX10 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX11 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX12 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX13 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX14 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX15 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX16 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX17 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX18 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCX19 PBC VSS PBC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC PBC PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks PBC at VDDA in power-down, so that at wake it falls 0.3 V through XRC rather than charging from VSS out of LOAD's current

* LOAD filter
* What the cancellation leaves near 40 MHz falls by the load's own pole with this capacitor.
XCF LOAD VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7  $ 4 pF: 2 pF left ss at 27.6 dB; with the load near 9 MHz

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

* feed of the detector
XHP1 PF NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a fifth of the core current, the feed
XHP2 PF PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ weak inversion: every copy saturates at 0.1 V
XHP3 G PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ twice the feed: the feed itself plus the copy of D's pre-bias
XHP4 D PF HV VDDA sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pre-biases D at a quarter of the feed, so it needs no charging before it acts
XHP5 PF HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks PF low: the mirror kicks G up as HOLD rises, so the sink acts at once

* fold replica
* Compare the replica's current at X's level with the feed, and give the sink only the
* difference: the sink's gate is referred to VSS, so it turns off at any level of X.
XHR0 RS HOLD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ drops under 2 mV at the replica's current
XHR1 D XS RS VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ a quarter of the feed stops X 70 to 150 mV above its 5 uA level in DC, and 10 to 30 mV above it at wake, when the core runs high
XHR2 D D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so D follows X within a few ns
XHR3 G D VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:4, takes four times the replica's current from G

* hold sink
XHA1 G G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the sink's diode
XHA2 G HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks the sink off outside the window
XHA3 Y G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=25 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ 12.5 times the feed; more overshoots X at ff_1v98_105, where the core runs high at wake
XHW X HOLD Y VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ takes the hold off X as one
XHWP X HOLD_B Y VDDA sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ passes X above HOLD less a threshold at ff

* sense switch
* Give the replica's gate its own switch, which carries no sink current. Read through
* the sink's switch, the replica sees X less the switch's drop and the loop relaxes.
XHS1 X HOLD XS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with XHS2 under 2 kohm, so XS trails X by under 2 ns
XHS2 X HOLD_B XS VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
