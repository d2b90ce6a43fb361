* AURIM load resistor
.subckt aurim_load TOP VSS

* load segments
XR1 TOP N1 VSS sky130_fd_pr__res_high_po w=1 l=2.14  $ four equal segments of 1.075 kohm make 4.3 kohm at tt
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=2.14  $ w of 1 um keeps the width error under 0.2 %
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=2.14
XR4 N3 VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14

* end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14  $ shorted dummy, gives the end segments the same neighbours
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14
.ends
