* a resistor of another model, whose value the reference resistors do not give
.subckt top vdd vss vref
XR2 ia nb vss sky130_fd_pr__res_high_po_1p41 l=50
XR1 nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
XRs nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
.ends top
