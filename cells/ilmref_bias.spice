* ---------------------------------------------------------------------------
* ilmref_bias.spice    weak-inversion PTAT current generator
* ---------------------------------------------------------------------------
.subckt ilmref_bias vdd vss pgate ngate

* K = 20 nfet pair, thick oxide
* The 5 V nfet is used because its drain-induced barrier lowering in weak
* inversion is about four times lower than that of nfet_01v8 at any length,
* and M2's drain follows vdd. K = 20 keeps I*Rs near 102 mV at 0 C, so M2
* keeps 98 mV of drain voltage at ss, 0 C and 1.1 V.
XM1  ngate ngate vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=20  l=8 nf=1  ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2  pgate ngate nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=20 ad=116 as=116 pd=411.6 ps=451.6

* degeneration, sets I = 358 nA at tt and 27 C
XRs  nsrc  vss   vss      sky130_fd_pr__res_xhigh_po w=1.41 l=215

* pfet 1:1, W/L = 125 for 2.9 nA per square at 27 C
* L = 4 gives the highest output resistance of the pfet_01v8 bins.
XM3  ngate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=500 l=4 nf=20 ad=145 as=145 pd=511.6 ps=561.6
XM4  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=500 l=4 nf=20 ad=145 as=145 pd=511.6 ps=561.6

.ends ilmref_bias
