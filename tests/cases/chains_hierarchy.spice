* resistor chains across two subcircuits, as a schematic writes them
.subckt block_core ia vref vss nb
XQ2 vss nb ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2_1 ia r2_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR2_2 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR2_3 r2_2 nb vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR1_1 nb r1_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR1_2 r1_1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
.ends block_core
.subckt block_bias vdd vss nsrc
XM2 vdd vdd nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8
XRs_1 nsrc rs_1 vss sky130_fd_pr__res_xhigh_po_1p41
+ l=70
XRs_2 rs_1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
.ends block_bias
.subckt top vdd vss vref
Xcore ia vref vss nb block_core
Xbias vdd vss nsrc block_bias
.ends top
