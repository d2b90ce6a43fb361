* AURIM output buffer
.subckt aurim_buffer INP INN OUT IBIAS PD PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS

* reference diode
XMref IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1 uA/um at tt, L=0.5 keeps the bias line light for wake

* tail
XMtail1 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two halves give 20 uA at tt, VDSAT 0.08 V at ss
XMtail2 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second half of the tail

* input pair, wells at the common source
XMinn1 fold_left INN tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ wide for a low VSG, the tail keeps 0.11 V over VDSAT at ss with 0.46 V in
XMinn2 fold_left INN tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ second half of the INN side
XMinp1 fold_right INP tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ matches the INN side
XMinp2 fold_right INP tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ second half of the INP side

* cascoded NMOS mirror
* The pair lands on the cascode sources, not on their drains. An unfolded pair at L = 0.3 um
* gives the first stage only about 31 dB, and at ff with 8.6 mV in it would run out of VSD.
XMbottom_left fold_left mirror VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ long for ro and flicker noise, VDSAT 0.24 V at ff
XMbottom_right fold_right mirror VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matches the left bottom
XMcasn_left mirror vcasn fold_left VSS sky130_fd_pr__nfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 5 uA at its replica's density, short enough for a fast vcasn at wake
XMcasn_right stage1 vcasn fold_right VSS sky130_fd_pr__nfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matches the left cascode

* cascoded PMOS sources
XMtop_left top_left IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=67 nf=1 ad=19.43 as=19.43 pd=134.58 ps=134.58  $ L 2.5 cuts VT sigma from 3.7 to 0.45 mV for the offset, W gives 5 uA at tt
XMtop_right top_right IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=2.5 W=67 nf=1 ad=19.43 as=19.43 pd=134.58 ps=134.58  $ matches the left source
XMcasp_left mirror vcasp top_left VDDA sky130_fd_pr__pfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 5 uA at its replica's density
XMcasp_right stage1 vcasp top_right VDDA sky130_fd_pr__pfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matches the left cascode

* cascode bias
* Each replica returns through a resistor, so the bottoms and the top sources keep I R over
* their cascodes (0.10, 0.19 and 0.34 V at ss, tt and ff), which follows the constant-gm bias.
XMfeed_n vcasn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5 uA at tt, enough to charge vcasn quickly at wake
XMreplica_n vcasn vcasn casn_source VSS sky130_fd_pr__nfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ same size as the NMOS cascodes
XRcasn casn_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34  $ 35 kohm with its head at tt
XRcasp VDDA casp_source VSS sky130_fd_pr__res_high_po w=0.35 l=34  $ same as the NMOS side
XMreplica_p vcasp vcasp casp_source VDDA sky130_fd_pr__pfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ same size as the PMOS cascodes
XMsink_p vcasp vcasn sink_source VSS sky130_fd_pr__nfet_01v8 L=0.75 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ copies the NMOS replica current
XRsink sink_source VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34  $ same as the NMOS replica's resistor

* output stage
XMdrive1 OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ wide and short, so it keeps some gain in triode at 8.6 mV out
XMdrive2 OUT stage1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ second half of the output device
XMload1 OUT IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ two halves give 40 uA at tt, for gm2 over the 2 pF load
XMload2 OUT IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ second half of the load

* Miller compensation
XRzero stage1 comp VSS sky130_fd_pr__res_high_po w=1 l=22  $ 7.5 kohm puts the zero near the output pole and keeps it left at 10 mV out
XCmiller comp OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF gives 11 MHz at ss with half the bias

* power-down
* Hold stage1 and the mirror gates at VDDA, so that the output device clamps OUT and the
* mirror wakes already on. A mirror gate left to leak down to VSS costs 0.2 us at wake.
XMoff_bias IBIAS PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch, the bias line only needs leakage held
XMoff_stage1 stage1 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch, adds little to stage1
XMoff_casn vcasn PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_casp vcasp PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_mirror mirror PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_out OUT PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ discharges the 2 pF load within a microsecond

* wire loads
CWOUT OUT VSS 30f  $ estimated wire load
CWINP INP VSS 15f  $ estimated wire load
.ends
