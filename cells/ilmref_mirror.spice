* ---------------------------------------------------------------------------
* ilmref_mirror.spice    pfet output mirror into the core
* ---------------------------------------------------------------------------
.subckt ilmref_mirror vdd pgate ia vref

* I_a = 2.18 I, in two halves
* I_a sets S/I_a, which trades the slope of Vref against its offset at the
* sf beta crossing. 2.18 I keeps S/I_a at 0.32 at ss_cold and centres the
* zero-slope value of Vref near 170 mV with R2/R1 = 27/4.
* Same 5 x 4 um fingers as M4. At ss_cold it keeps 0.31 V of VSD.
XM5a1 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1090 l=4 nf=218 ad=158.05 as=159.5  pd=1153.22 ps=1163.8
XM5a2 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1090 l=4 nf=218 ad=158.05 as=159.5  pd=1153.22 ps=1163.8

* I_b = I at code 0, 168 fixed fingers here and 32 in the sign segment of
* ilmref_trim, the same 5 x 4 um fingers as M4
* Its drain swings with vdd, so its output conductance is one of the main
* shares of the line regulation.
XM5b  vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=4 nf=168 ad=121.8 as=123.25 pd=888.72 ps=899.3

.ends ilmref_mirror
