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

* R2 is long so that VEB2/R2 takes no more than 60 % of I_a at ss and 0 C.
* Q1 units then run at 22.5 nA (tt, beta 11.6), and I_b stays near 12 I_B1.
* R1/R2 = 0.144 cancels the slope of Vref at tt with the resistor
* temperature coefficient of the card restored.
XR2  ia   nb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=1800
XR1  nb   vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=258.94

* R3 sets dV near R3*I_b and trims the value at tt
XR3  vref nb  vss sky130_fd_pr__res_xhigh_po w=1.41 l=28.1

.ends ilmref_core
