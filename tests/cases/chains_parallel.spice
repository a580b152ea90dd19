* two chains in parallel from nb to vss, which no measurement may take as one
.subckt top vdd vss vref
XR2 ia nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR1a nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR1b nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
XRs nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
.ends top
