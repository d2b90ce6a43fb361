* AURIM bias
.subckt aurim_bias PD TRACK VCASN VCASP IBIAS PD_BUF PD_B CLAMP RDY SENSE VBP HOLD VDDA VSS

* power-down inverters
XI1N PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 0.5 keeps off-state leakage low at ff
XI1P PD_B PD VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N PD_BUF PD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P PD_BUF PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* beta multiplier
XP1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ L 4 for output resistance; VSG 1.3 V at ss leaves N1 0.27 V
XP2 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN1A VBP VBN RS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ four copies of N2 set K = 4
XN1B VBP VBN RS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XN1C VBP VBN RS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XN1D VBP VBN RS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ W/L 8 runs in weak inversion: every copy of VBN saturates at 0.1 V
XDUMMY_N1_LEFT VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one finger of N1 at each end of the row
XDUMMY_N1_RIGHT VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR1 RS R1 VSS sky130_fd_pr__res_high_po w=1 l=3.2  $ 5.7 kohm in all drops n UT ln 4 at 10 uA at tt
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1 l=3.2
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1 l=3.2
XR4 R3 VSS VSS sky130_fd_pr__res_high_po w=1 l=3.2
XDUMMY_R_LEFT VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=3.2  $ shorted dummy, gives the end segments the same neighbours
XDUMMY_R_RIGHT VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=3.2

* start-up
XS1 ST1 PD_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up for slow supply ramps, two in series hold it to 0.3 uA
XS2 ST PD_BUF ST1 VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 ST VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ copy of N2 overpowers the pull-up once the core runs
XS4 ST PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharges ST in power-down so the injector acts at once on wake
XC2 ST VDDA sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ lifts ST with a fast supply ramp
XS5 VBP ST INJ VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ injector: pulls the PMOS gates down from the zero state
XS6 INJ PD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the injector off in power-down

* core off rails
XD1 VBP PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 VBN PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer reference sink
XB1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 1:1 with N2, long for output resistance

* VCASN replica
XT1 TRACK TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ W/L 40: TRACK stays above 0.43 V at ss with 9.3 uA
XT2 VCASN TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XF1 VCASN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ floor of 0.6 uA at tt holds VCASN up at zero input
XV1 VCASN VCASN VB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ same device as the unit cascode
XV2 VB VCASN VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18  $ Sooch bottom in triode: bottom VDS - VDSAT of 38 to 63 mV from 20 to 200 uA
XD3 VCASN PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 TRACK PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCASP replica
* Size the sink for the ss corner: the core current is 0.7 times nominal there,
* so the replica runs at a lower density than the fold at 93 uA.
XQ1 VCASP VCASP QM VDDA sky130_fd_pr__pfet_01v8 L=0.45 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fold cascode at 1/10 width
XQ2 QM VCASP VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ main replica in triode: fold mains keep 70 mV over VDSAT at ss
XQ3 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 1:1 with N2: brings VCASP down from VDDA in 0.4 us on wake
XD5 VCASP PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 VCASP VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF to VDDA, never to VSS, so VCASP rides on the ripple

* clamp release
* Hold CLAMP high until VCASN is close to its settled value. The mirror's sense
* node would otherwise charge towards vdd_domain before the cascodes conduct.
XK1 K1 PD_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up holds DET high before the core runs
XK2 DET PD_BUF K1 VDDA sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 DET VCASN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the replica cascode against twice the floor
XK4 DET PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK5 DET VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.5 times the floor
XC3 DET VDDA sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ lifts DET with a fast supply ramp
XK6 K2 PD_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NOR of PD and DET
XK7 NOR DET K2 VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK8 NOR PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK9 NOR DET VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK10 CLAMP NOR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK11 CLAMP NOR VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release latch
* Hold DET low once the clamp has opened, until PD rises. VCASN dips each time the
* sense node nears its operating point, and the detector would clamp it again.
XK12 DET NOR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the weak pull-ups on DET at once

* wake timer
XW1 TMR VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=3.2 nf=1 ad=0.928 as=0.928 pd=7.78 ps=7.78  $ one tenth of the core current
XW2 TMR CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the timer at zero until the clamp opens
XC4 TMR VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ 1.15 pF: the window closes 0.3 to 0.6 us after the release

* early end of the window
* End the window as soon as a unit at SENSE carries about 27 uA's density. At large
* inputs the mirror brings X down on its own, and the wake need not wait for the timer.
XE1 EN_S SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ a unit's bottom
XE5 EN PD_B EN_S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the detector in power-down, where the input still flows and lifts SENSE against the weak clamp
XE2 EN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.25 uA at tt, a unit's share of about 27 uA
XE4 EN PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps EN high in power-down, where XE2 is off
XE3 TMR EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the timer at once

XW3 TMR_B TMR VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4 TMR_B TMR VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW5 DONE TMR_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW6 DONE TMR_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold window, NOR of PD, DONE and ST
* Wait for ST to fall before holding X: until then the injector overdrives the core
* about threefold, and the fold replica would stop X below its operating point.
XW7 W1 PD_BUF VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW8 W2 DONE W1 VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW9 HOLD ST W2 VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XW10 HOLD PD_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW11 HOLD DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW12 HOLD ST VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense pre-bias reference
XA1 SG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.2 uA at tt
XA2 SG PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks SG high in power-down, so the stack settles from above
XA3 SG DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 SG SG SR VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ level shift, matched to the sensing device
XA5 SR SR SRS VSS sky130_fd_pr__nfet_01v8 L=1 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ unit replica: L 1 reads n UT above L 3, so e^-2 of the 5 uA density
XA6 SRS PD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense pre-bias source
* A flipped follower: the sensing device carries a fixed 1.2 uA and the PMOS supplies
* the rest, so SENSE rises fast and stops at SR without bootstrapping SG.
XA7 SB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to the shift's current; SB must rise fast enough to stop the source
XA8 SB SG SENSE VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA9 SB TMR_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the source off when the window ends
XA10 SP CLAMP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ off until the clamp opens
XA11 SENSE SB SP VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ no limiter: at ss_1v62_m40 it has only 1.1 V of VSG

* ready flag
XRDY1 RDY CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ high once the clamp has opened, low in power-down
XRDY2 RDY CLAMP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCASN wake boost
* Boost until the wake window ends. The floor alone would take several microseconds
* to charge the cascode gate line, and the unit cascodes draw VCASN down as SENSE rises;
* VCASN overshoots by 0.1 to 0.3 V and decays back once DONE rises.
XG1 BOOST VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1:1 core copy charges the 2.5 pF cascode gate line in 0.15 us
XG2 VCASN DONE BOOST VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on until the wake window ends
.ends
