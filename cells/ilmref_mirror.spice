* ---------------------------------------------------------------------------
* ilmref_mirror.spice    pfet output mirror into the core
* ---------------------------------------------------------------------------
.subckt ilmref_mirror vdd pgate ia vref

* I_a = 2.18 I, in two halves because one device over 1000 um wide has no bin
* I_a sets S/I_a, which trades the slope of Vref against its offset at the
* sf beta crossing. 2.18 I keeps S/I_a at 0.32 at ss_cold and centres the
* zero-slope value of Vref near 170 mV with R2/R1 = 27/4.
* Same fingers and L as M4 (0.90 nA/sq at tt). At ss_cold it keeps 0.31 V of
* VSD against a VSDsat of 0.074 V, where VA is 35 V.
XM5a1 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=872  l=4 nf=218 ad=126.44 as=127.6 pd=935.22 ps=943.8
XM5a2 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=872  l=4 nf=218 ad=126.44 as=127.6 pd=935.22 ps=943.8

* I_b = I, the same device as M4
* Its drain swings with vdd (VA 93 V at VSD 0.9 V), so its output conductance
* is the largest single share of the line regulation (about 0.7 mV of Vref
* from 1.1 to 1.95 V at ss_cold).
XM5b  vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=800  l=4 nf=200 ad=116 as=117.16 pd=858    ps=866.58

.ends ilmref_mirror
