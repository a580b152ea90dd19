* drawn top beside the block schematics, as the model bench reads them
.subckt ilmref vdd vss vref
X0 vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 ia nb vss sky130_fd_pr__res_xhigh_po_1p41 l=300
X2 nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=40
X3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=28
X4 nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=460
.ends ilmref
.subckt ilmref_core ia vref vss nb
XQ1a vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1c vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2  vss nb   ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2_1 ia r2_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR2_2 r2_1 nb vss sky130_fd_pr__res_xhigh_po_1p41
+ l=50
XR1_1 nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
.ends ilmref_core
.subckt ilmref_bias vdd vss pgate ngate nsrc
XM2 pgate ngate nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8
XRs_1 nsrc rs_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=70
XRs_2 rs_1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
.ends ilmref_bias
