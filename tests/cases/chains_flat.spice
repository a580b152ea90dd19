* the same chains flat and renumbered, with shorted dummies, as an extraction writes them
.subckt top vdd vss vref
X0 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X7 a_10_20# nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X3 nb a_30_20# vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X12 a_10_90# a_10_20# vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X5 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
X9 vss a_30_20# vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X1 ia a_10_90# vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X2 rs_mid nsrc vss sky130_fd_pr__res_xhigh_po_1p41 l=70
X4 vss rs_mid vss sky130_fd_pr__res_xhigh_po_1p41 l=70
X6 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
X8 vss nb ia sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw0 nb vss 1e-15
.ends top
