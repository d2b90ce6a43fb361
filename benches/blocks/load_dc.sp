load block against its schematic copy
.include spice/aurim_load.spice
.param iload={100u / 2.15}

* schematic copy
* Keep this copy under its own name, so that the sign-off never swaps in the extracted
* load here; it must stay the same segments as spice/aurim_load.spice.
.subckt load_copy TOP VSS
XR1 TOP N1 VSS sky130_fd_pr__res_high_po w=1 l=2.14
XR2 N1 N2 VSS sky130_fd_pr__res_high_po w=1 l=2.14
XR3 N2 N3 VSS sky130_fd_pr__res_high_po w=1 l=2.14
XR4 N3 VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=2.14
.ends

* each load at the fold's current for 100 uA in
Iload 0 top {iload}
Xload top 0 aurim_load
Icopy 0 top_copy {iload}
Xcopy top_copy 0 load_copy

.control
op
let load = v(top) / @iload[dc] / 1000
let copy = v(top_copy) / @icopy[dc] / 1000
let diff = (load / copy - 1) * 100
echo "load_kohm = $&load"
echo "copy_kohm = $&copy"
echo "load_diff_pct = $&diff"
.endc
.end
