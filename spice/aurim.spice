* AURIM current-sense front end
.include aurim_bias.spice
.include aurim_mirror.spice
.include aurim_fold.spice
.include aurim_load.spice
.include aurim_buffer.spice

.subckt aurim IIN VOUT PD VDDA VSS CAL CMP RDY OT0 OT1 OT2 OT3 OT4 OT5 OT6
Xbias PD TRACK VCASN VCASP IBIAS PD_BUF PD_B CLAMP RDY IIN VBP HOLD VDDA VSS aurim_bias
Xmirror IIN X TRACK VCASN CLAMP VSS aurim_mirror
Xfold X LOAD VCASP PD_B VBP HOLD VDDA VSS aurim_fold
CWX X VSS 40f  $ estimated route from the array to the fold and the fold's gate wiring
Xload LOAD VSS aurim_load
Xbuffer LOAD VOUT VOUT IBIAS PD_BUF PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS aurim_buffer
.ends
