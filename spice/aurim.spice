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
CWX X VSS 2f  $ route from the array's OUT pin to the fold's X pin, placed above it at the fold's bottom edge: about 20 um of met3 at 0.09 fF/um to the substrate (Magic, met3 alone); the fold's own wiring is in its extraction
Xload LOAD VSS aurim_load
Xbuffer LOAD VOUT VOUT IBIAS PD_BUF PD_B CAL CMP OT0 OT1 OT2 OT3 OT4 OT5 OT6 VDDA VSS aurim_buffer
.ends
