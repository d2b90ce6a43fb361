* AURIM with its inner joins brought out
* The same blocks as the top level, with the mirror output, the fold output, the buffer
* input, the buffer feedback and both ends of the bias line as ports, so that a bench can
* meter or break them.
.subckt aurim_open IIN OUT X FOLD LOAD INP VOUT INN IBIAS_SINK IBIAS_SOURCE PD VDDA VSS CAL CMP RDY OT0 OT1 OT2 OT3 OT4 OT5 OT6
Xbias PD TRACK VCASN VCASP IBIAS_SINK PD_BUF PD_B CLAMP RDY IIN VBP HOLD VDDA VSS aurim_bias
Xmirror IIN OUT TRACK VCASN CLAMP VSS aurim_mirror
Xfold X FOLD VCASP PD_B VBP HOLD VDDA VSS aurim_fold
CWX X VSS 2f  $ route from the array's OUT pin to the fold's X pin, placed above it at the fold's bottom edge: about 20 um of met3 at 0.09 fF/um to the substrate (Magic, met3 alone); the fold's own wiring is in its extraction
Xload LOAD VSS aurim_load
Xbuffer INP INN VOUT IBIAS_SOURCE PD_BUF PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS aurim_buffer
.ends
