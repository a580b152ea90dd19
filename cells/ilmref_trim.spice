* ---------------------------------------------------------------------------
* ilmref_trim.spice    5-bit trim of the PTAT current into vref
* ---------------------------------------------------------------------------
.subckt ilmref_trim vdd vss pgate vref trim4 trim3 trim2 trim1 trim0 nsign nseg3 nseg2 nseg1 nseg0

* ---------------------------------------------------------------------------
* Segments of M5b
* ---------------------------------------------------------------------------

* M5b keeps 168 fixed fingers in the mirror. The sign segment is on at
* trim4 = 0 and the added segments are on at their bit = 1, so the fingers
* into vref are 200 + 2*code and code 0 is the untrimmed cell. One finger
* moves Vref by about 0.39 mV at tt.
* The sign segment is 16 of M5b's pairs in the array, point-symmetric, so
* it matches M5b. The added segments are a group of their own beside it.
XMsign nsign pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XMt3   nseg3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80  l=4 nf=16 ad=11.6 as=13.05 pd=84.64  ps=95.22
XMt2   nseg2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40  l=4 nf=8  ad=5.8  as=7.25  pd=42.32  ps=52.9
XMt1   nseg1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20  l=4 nf=4  ad=2.9  as=4.35  pd=21.16  ps=31.74
XMt0   nseg0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10  l=4 nf=2  ad=1.45 as=2.9   pd=10.58  ps=21.16

* ---------------------------------------------------------------------------
* Switches into vref
* ---------------------------------------------------------------------------

* nfets outside the well with the source on vref, so an on gate at vdd
* keeps VGS at 0.93 V or more and a pfet switch's reversal of the code is
* avoided. At L = 1 an off switch leaks about 10 fA into vref at ff_hot,
* and the on switch drops about 1 mV at the 23 to 40 nA of the sign segment.
XSsign nsign trim4n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSt3   nseg3 trim3  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSt2   nseg2 trim2  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSt1   nseg1 trim1  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSt0   nseg0 trim0  vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign inverter, static CMOS
XMinvp trim4n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvn trim4n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ilmref_trim
