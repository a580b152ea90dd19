* ---------------------------------------------------------------------------
* ilmref_core.spice    fractional-VEB core on substrate PNPs
* ---------------------------------------------------------------------------
.subckt ilmref_core ia vref vss nb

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

* ---------------------------------------------------------------------------
* Resistors, 64.7 um units
* ---------------------------------------------------------------------------

* R1 and R2 are drawn from one straight unit (extracted length 64.7 um), so
* R2/R1 is exactly 27/4 on the schematic and in the layout alike. Each unit
* is its own instance, because the heads of every unit are part of the ratio.
* R1/R2 sets the CTAT fraction, and with it the value of Vref at which its
* slope vanishes. 7/1 puts that value near 168.5 mV, below the typical
* window, and 27/4 with a smaller I_a puts it near 170 mV.
* VEB2/R2 takes 68 % of I_a at ss and 0 C.

* R2, 27 units from ia to nb
XR2_1  ia     r2_1   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_2  r2_1   r2_2   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_3  r2_2   r2_3   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_4  r2_3   r2_4   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_5  r2_4   r2_5   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_6  r2_5   r2_6   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_7  r2_6   r2_7   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_8  r2_7   r2_8   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_9  r2_8   r2_9   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_10 r2_9   r2_10  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_11 r2_10  r2_11  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_12 r2_11  r2_12  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_13 r2_12  r2_13  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_14 r2_13  r2_14  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_15 r2_14  r2_15  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_16 r2_15  r2_16  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_17 r2_16  r2_17  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_18 r2_17  r2_18  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_19 r2_18  r2_19  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_20 r2_19  r2_20  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_21 r2_20  r2_21  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_22 r2_21  r2_22  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_23 r2_22  r2_23  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_24 r2_23  r2_24  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_25 r2_24  r2_25  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_26 r2_25  r2_26  vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_27 r2_26  nb     vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7

* R1, 4 units from nb to vss
XR1_1  nb     r1_1   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR1_2  r1_1   r1_2   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR1_3  r1_2   r1_3   vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR1_4  r1_3   vss    vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7

* R3 sets dV near R3*I_b and trims the value at tt
XR3    vref   nb     vss sky130_fd_pr__res_xhigh_po_1p41 l=28.1

.ends ilmref_core
