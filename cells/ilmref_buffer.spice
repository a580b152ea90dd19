* ---------------------------------------------------------------------------
* ilmref_buffer.spice    low-power unity-gain buffer of vref
* ---------------------------------------------------------------------------
.subckt ilmref_buffer vdd vss pgate inp inn out ntail n1 ncc

* ---------------------------------------------------------------------------
* Bias sources on pgate
* ---------------------------------------------------------------------------

* tail, about I/12
* The width of 25 of the mirror's 5 x 4 um fingers, drawn as five 25 um
* fingers, which carry about 30 % less per width than 5 um ones. 16 nA at
* tt keeps the pair near 0.04 nA per square and GBW near 4.5 kHz.
XMtail ntail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=4 nf=5 ad=21.75 as=21.75 pd=151.74 ps=151.74

* output source, about 1.34 I (246 nA at tt)
* L = 1 holds it to 300 um2 of gate on pgate, where L = 4 would need 7400.
* It leaves 92 nA in the output nfet while sourcing 100 nA at ss_cold
* (192 nA there), so gm2 keeps the second pole above 14 kHz.
XMsrc  out   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=12 ad=43.5  as=50.75 pd=303.48 ps=354.06

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* input pair, wells on vdd
* 3000 um2 a side for the offset, since the kit's pfet_01v8 mismatch is
* 5.86 mV um a device. At 7.8 nA a side (0.04 nA per square) VSG is 0.76 V
* at ss_cold and 1.1 V with the body effect, which leaves the tail 0.17 V,
* and 0.79 V at ff_hot, which keeps the pair 0.4 V above its load. L = 4
* for a VA of 40 to 60 V. The wells sit on vdd, because on the tail their
* gate capacitance coupled the slow charging of ntail at power-up into
* vref (1.2 % at 1 ms, tt).
* Drawn as 40 fingers of 18.75 um a side, in four checkerboard rows.
XMinn  nmir  inn   ntail vdd   sky130_fd_pr__pfet_01v8 w=750 l=4 nf=40 ad=108.75 as=114.19 pd=761.6 ps=799.68
XMinp  n1    inp   ntail vdd   sky130_fd_pr__pfet_01v8 w=750 l=4 nf=40 ad=108.75 as=114.19 pd=761.6 ps=799.68

* mirror load, thick oxide
* nfet_01v8 has a VA of only 8 V at these currents, so A1 would be near 170.
* The 5 V nfet reaches 40 V with its drain near 0.45 V, which gives A1 of
* 460 at tt and 550 at ss_cold. 3200 um2 a side, because in weak
* inversion its mismatch adds to the pair's.
XMla   nmir  nmir  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16 ad=200 as=225 pd=416 ps=468
XMlb   n1    nmir  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16 ad=200 as=225 pd=416 ps=468

* ---------------------------------------------------------------------------
* Output stage and compensation
* ---------------------------------------------------------------------------

* output nfet
* Its VGS at the quiescent current sits within about 50 mV of the load's,
* which holds the systematic offset to 0.1 mV at every corner.
XMout  out   n1    vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* nulling resistor, 1.47 MOhm at tt
* Above 1/gm2 at the lowest output current (about 400 kOhm at 92 nA,
* ss_cold, sourcing), so the zero of Cc lies in the left half plane at
* every corner and load. The 0.35 um unit reads as if about 0.27 um wide.
XRz_1  n1    rz_1  vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_2  rz_1  rz_2  vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_3  rz_2  rz_3  vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_4  rz_3  ncc   vss sky130_fd_pr__res_xhigh_po_0p35 l=50

* Miller capacitor, 5 pF
* The met4 plate (first terminal) sits on ncc and the met3 plate on out,
* which is driven, so the bottom plate's parasitic loads the output alone.
XCc    ncc   out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends ilmref_buffer
