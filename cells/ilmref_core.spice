* ---------------------------------------------------------------------------
* ilmref_core.spice    fractional-VEB core on substrate PNPs
* ---------------------------------------------------------------------------
.subckt ilmref_core ia vref vss

* Q1, eight units, base on vref
XQ1a vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1c vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1d vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1e vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1f vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1g vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1h vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, one unit, base on nb
XQ2  vss nb   ia sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1/R2 = 0.150 cancels the slope of VEB2 at tt
XR2  ia   nb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=720.6
XR1  nb   vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=107.74

* R3 = 0.3 R1, sets dV near R3*I_b
XR3  vref nb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=32.32

.ends ilmref_core
