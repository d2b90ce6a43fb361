* AURIM output buffer
.subckt aurim_buffer INP INN OUT IBIAS PD PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS

* reference diode
XMref IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1 uA/um at tt, L=0.5 keeps the bias line light for wake

* tail
XMtail1 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two halves give 20 uA at tt, VDSAT 0.08 V at ss
XMtail2 tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second half of the tail

* input pair, wells at the common source
XMinn1 fold_left inn_gate tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ wide for a low VSG, the tail keeps 0.11 V over VDSAT at ss with 0.46 V in
XMinn2 fold_left inn_gate tail tail sky130_fd_pr__pfet_01v8 L=0.3 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ second half of the INN side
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
XRzero miller_switch comp VSS sky130_fd_pr__res_high_po w=1 l=22  $ 7.5 kohm puts the zero near the output pole and keeps it left at 10 mV out
XCmiller comp OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF gives 11 MHz at ss with half the bias

* power-down
* Hold stage1 and the mirror gates at VDDA, so that the output device clamps OUT and the
* mirror wakes already on. A mirror gate left to leak down to VSS costs 0.2 us at wake.
XMoff_bias IBIAS PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch, the bias line only needs leakage held
XMoff_stage1 stage1 PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch, adds little to stage1
XMoff_casn vcasn PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_casp vcasp PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_mirror mirror PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_trim trim_gate PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_trim_mirror trim_mirror PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch
XMoff_out OUT PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ discharges the 2 pF load within a microsecond

* trim reference
* One unit carries I_tail/760, so that the step follows the pair's transconductance.
XMtrim_feed trim_mirror IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ same L as the tail, so that the trim tracks it; about 0.9 uA at tt
XMtrim_diode_n trim_mirror trim_mirror VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long and wide, so that its gate follows the feed without ringing
XMtrim_sink trim_gate trim_mirror VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 5/8 of the feed sets a 26 nA unit at tt
XMtrim_diode0 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 36 units in the diode, each a copy of a trim unit so that the ratio holds at every corner
XMtrim_diode1 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode2 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode3 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode4 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode5 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode6 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode7 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode8 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode9 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode10 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode11 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode12 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode13 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode14 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode15 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode16 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode17 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode18 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode19 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode20 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode21 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode22 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode23 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode24 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode25 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode26 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode27 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode28 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode29 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode30 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode31 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode32 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode33 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode34 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit
XMtrim_diode35 trim_gate trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ diode unit

* trim units
* Each unit is its own instance, so that it draws its own mismatch, and the kit's corner shift,
* which depends on W, is the same for every unit.
XMtrim0_0 trim_group0 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ W L of 2 um2 keeps the unit's sigma near 6 % for a monotonic sign step
XMtrim1_0 trim_group1 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bit 1, 2 units
XMtrim1_1 trim_group1 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim2_0 trim_group2 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bit 2, 4 units
XMtrim2_1 trim_group2 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim2_2 trim_group2 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim2_3 trim_group2 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_0 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bit 3, 8 units
XMtrim3_1 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_2 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_3 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_4 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_5 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_6 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim3_7 trim_group3 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_0 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bit 4, 16 units
XMtrim4_1 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_2 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_3 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_4 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_5 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_6 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_7 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_8 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_9 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_10 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_11 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_12 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_13 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_14 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim4_15 trim_group4 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_0 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bit 5, 32 units
XMtrim5_1 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_2 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_3 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_4 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_5 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_6 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_7 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_8 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_9 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_10 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_11 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_12 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_13 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_14 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_15 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_16 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_17 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_18 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_19 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_20 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_21 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_22 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_23 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_24 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_25 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_26 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_27 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_28 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_29 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_30 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim5_31 trim_group5 trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ unit
XMtrim_sign trim_right trim_gate VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ the 64th unit of a negative code, with the complement of the other bits

* trim steering
* A positive code sends its bits' units into fold_left, which moves VOUT up. A negative code sends
* the units of its zero bits and the sign unit into fold_right, which makes exactly 64 - m units.
XMleft0 trim_group0 OT0 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, so that an open bit leaks only pA into the fold
XMright0 trim_group0 ot0_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft1 trim_group1 OT1 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMright1 trim_group1 ot1_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft2 trim_group2 OT2 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMright2 trim_group2 ot2_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft3 trim_group3 OT3 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMright3 trim_group3 ot3_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft4 trim_group4 OT4 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMright4 trim_group4 ot4_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft5 trim_group5 OT5 trim_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMright5 trim_group5 ot5_b trim_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMleft_join trim_left ot6_b fold_left VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries up to 63 units, the drop does not reach the saturated units
XMright_join trim_right OT6 fold_right VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the same on the right, so both folds see one junction

* code inverters
XMcode_n0 ot0_b OT0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5, since an L 0.15 gate leaks about 20 nA in power-down at ff_1v98_105
XMcode_p0 ot0_b OT0 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n1 ot1_b OT1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p1 ot1_b OT1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n2 ot2_b OT2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p2 ot2_b OT2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n3 ot3_b OT3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p3 ot3_b OT3 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n4 ot4_b OT4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p4 ot4_b OT4 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n5 ot5_b OT5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p5 ot5_b OT5 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcode_n6 ot6_b OT6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode_p6 ot6_b OT6 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* calibration enable
* CAL reaches the switches only while PD is low, through a NAND with PD_B. The gated
* signal is cal_on, since ngspice folds case and a node named cal would join the CAL pin.
XMcal_nand_n1 cal_b CAL cal_stack VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 for a low leak in power-down; it drives only switch gates
XMcal_nand_n2 cal_stack PD_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcal_nand_p1 cal_b CAL VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcal_nand_p2 cal_b PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcal_inv_n cal_on cal_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcal_inv_p cal_on cal_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* calibration switches
XMfeedback INN cal_b inn_gate VSS sky130_fd_pr__nfet_01v8 L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 130 ohm at ss, a quarter of the 600 ohm budget; L 0.3 keeps its leak low in CAL
XMshort INP cal_on inn_gate VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, since it carries no current; L 0.5 for a low leak in normal mode
XMmiller stage1 miller_gate miller_switch VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ adds about 5 % to Rzero at ss
XMmiller_p stage1 cal_on miller_switch stage1 sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts while stage1 sits near VDDA at wake, where the NMOS alone is off; its well on stage1 keeps VDDA off the branch
* Ground the open Miller branch. Left floating, it follows OUT below VSS and turns the switch back on.
XMmiller_hold miller_switch cal_on VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only holds the branch's node
* Filter the Miller switch's gate. Driven straight from VDDA it couples the supply's ripple into
* the compensation branch and costs about 6 dB of rejection at 100 MHz.
XRmiller_gate cal_b miller_gate VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ about 95 kohm
XCmiller_gate miller_gate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, 8 MHz with the resistor; the switch opens 20 ns later in CAL

* stage1 clamp in CAL
* Hold stage1 near its trip point while OUT is low. Without it stage1 runs up to VDDA and the
* next 0.1 mV decision has to bring it back on 13 nA. It is off at the trip, where OUT is above stage1.
XMclamp_switch stage1 cal_on clamp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum switch
XMclamp clamp clamp OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same L as Mdrive, so that its threshold follows the trip point

* comparator read-out
XMread_n1 cmp_b OUT read_stack VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, it loads OUT with about 2 fF
XMread_n2 read_stack cal_on VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ blocks the shoot-through from OUT's normal levels, up to 0.46 V
XMread_p1 cmp_b OUT VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sets the threshold near mid-rail
XMread_p2 cmp_b cal_on VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds CMP low outside CAL
XMcmp_n CMP cmp_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 0.5 for a low leak in power-down
XMcmp_p CMP cmp_b VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
CWOUT OUT VSS 30f  $ estimated wire load
CWINP INP VSS 15f  $ estimated wire load
.ends
