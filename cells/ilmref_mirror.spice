* ---------------------------------------------------------------------------
* ilmref_mirror.spice    pfet output mirror into the core
* ---------------------------------------------------------------------------
.subckt ilmref_mirror vdd pgate ia vref

* I_a = 2.5 I, split in two because one device over 1000 um wide has no bin
XM5a1 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=625 l=4 nf=25 ad=174 as=181.2 pd=613.9 ps=664.5
XM5a2 ia   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=625 l=4 nf=25 ad=174 as=181.2 pd=613.9 ps=664.5

* I_b = I, the same device as M3 and M4
XM5b  vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=4 nf=20 ad=145 as=145 pd=511.6 ps=561.6

.ends ilmref_mirror
