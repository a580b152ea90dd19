* ---------------------------------------------------------------------------
* ilmref_bias.spice    weak-inversion PTAT current generator
* ---------------------------------------------------------------------------
.subckt ilmref_bias vdd vss pgate ngate nsrc

* ---------------------------------------------------------------------------
* K = 20 nfet pair
* ---------------------------------------------------------------------------

* The 5 V nfet is kept for its low drain-induced barrier lowering. Its Early
* voltage at VDS 0.9 V is 71 V against 9.4 V for nfet_01v8 (5 nA/sq, tt,
* L = 8). Its current still runs 7.7 % below saturation at VDS = 0.1 V and
* 2.8 % at 0.2 V (L = 8, 0 C). The generator current follows that tail by
* 1/ln K, so the headroom of M2 at 0 C and 1.1 V sets the line and the
* low-supply drift.
* M1 stays near one square at 226 nA/sq (tt, gm/ID 16.9/V), which keeps the
* pair near moderate inversion and flattens the bow of Vref over temperature.
* It is built as two parallel stacks of two 8 x 8 um fingers, so it keeps
* W/L = 1 and the L = 8 bin at four times the area. Its offset moves Vref by
* 0.7 mV per mV, and a single 16 x 16 um device falls in another bin that
* raises Vref at sf by 2 mV.
* M2 runs at 9.1 nA/sq (tt, gm/ID 17.5/V, VDSsat 0.136 V) and keeps 0.175 V
* of VDS at ss_cold. Its 20 fingers are separate 8 x 8 um devices in the
* layout, which put Vref at sf 1 mV above this nf form.
XM1a ngate ngate m1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8   l=8 nf=1  ad=2.32 as=2.32  pd=16.58 ps=16.58
XM1b m1_1  ngate vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=8   l=8 nf=1  ad=2.32 as=2.32  pd=16.58 ps=16.58
XM1c ngate ngate m1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8   l=8 nf=1  ad=2.32 as=2.32  pd=16.58 ps=16.58
XM1d m1_2  ngate vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=8   l=8 nf=1  ad=2.32 as=2.32  pd=16.58 ps=16.58
XM2  pgate ngate nsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38

* degeneration, 7 straight units, sets I = 183 nA at tt and 27 C
XRs_1 nsrc  rs_1  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_2 rs_1  rs_2  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_3 rs_2  rs_3  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_4 rs_3  rs_4  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_5 rs_4  rs_5  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_6 rs_5  rs_6  vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
XRs_7 rs_6  vss   vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4

* ---------------------------------------------------------------------------
* pfet 1.25:1
* ---------------------------------------------------------------------------

* Every pfet on pgate is drawn as separate 5 x 4 um fingers at W/L = 250
* (0.73 nA/sq at tt). The fingers of the layout, simulated one by one, set
* the line regulation. Across finger widths of 3 to 7 um at L = 4 the line
* at sf was lowest at 5 um (2.92 mV/V against 3.19 mV/V at 4 um), and longer
* fingers lost more headroom at M2 than they won in output conductance.
* The nf form below simulates Vref about 1 mV lower at sf than the fingers.
XM4  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=1000 l=4 nf=200 ad=145    as=146.45 pd=1058   ps=1068.58

* M3 is 1.25x M4, so K acts as 25 and the tail of M2 and the output
* conductance of M3 reach the current through 1/ln 25 instead of 1/ln 20.
XM3  ngate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=1250 l=4 nf=250 ad=181.25 as=182.7  pd=1322.5 ps=1333.08

.ends ilmref_bias
