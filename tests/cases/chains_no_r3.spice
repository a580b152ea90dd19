* R3 missing, so the chain from vref to nb cannot be found
.subckt top vdd vss vref
XR2 ia nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR1 nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XRs nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
.ends top
