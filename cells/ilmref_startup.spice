* ---------------------------------------------------------------------------
* ilmref_startup.spice    power-up kick for the generator
* ---------------------------------------------------------------------------
.subckt ilmref_startup vdd vss pgate ngate nkick

* charger, 3.5 squares at the gate voltage of the mirror
* The mirror runs at under 1 nA per square, so a single square charged C1 too
* slowly and held M7 on past the 1 ms start-up.
XM6 nkick pgate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=10 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58

* 1 pF, charged to 90 % by M6 in 0.33 to 0.73 ms (ff_hot to ss_cold)
XC1 nkick vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pull-up on ngate while C1 is empty
* A power-off of 10 ms leaves C1 at 0.34 V at ss_cold, so M7 must restart the
* generator from a VSG of 0.76 V. The low-threshold pfet gives 0.85 uA per
* square there, against 1.1 nA for pfet_01v8 (a 1.6 ms restart at w=4 l=1).
* L = 8 holds the off leakage into ngate to 70 pA at ff_hot.
XM7 ngate nkick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ilmref_startup
