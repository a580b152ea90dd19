* ---------------------------------------------------------------------------
* ilmref_startup.spice    power-up kick for the generator
* ---------------------------------------------------------------------------
.subckt ilmref_startup vdd vss pgate ngate

* charger, about 7 nA once the generator runs, so C1 is full in 0.2 ms
XM6 nkick pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 1 pF
XC1 nkick vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pull-up on ngate while C1 is empty
XM7 ngate nkick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ilmref_startup
