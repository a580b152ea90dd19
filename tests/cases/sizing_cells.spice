* ---------------------------------------------------------------------------
* sizing_cells.spice    small hierarchy for the cell reader
* ---------------------------------------------------------------------------
.SUBCKT tiny vdd vss out
Xpair vdd vss mid tiny_pair
Xload mid out vss tiny_load
Cw mid vss 10f
.ENDS tiny

.subckt tiny_pair vdd vss mid
* mirror pair, 20 fingers on the output
XMA mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=4
+ nf=20 ad=145 as=145 pd=511.6 ps=561.6
XMB mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w = 20 l = 8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one finger
.ends tiny_pair

.subckt tiny_load mid out vss
XQ1 vss out mid sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 out vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=20u ; long
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends tiny_load

.subckt unused a b
XMU a b b b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends unused
