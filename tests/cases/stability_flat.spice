* buffer of a flat extraction: feedback fingers with drain and source
* swapped on one, a shorted dummy, coupling capacitors on vref_buf and a
* continuation line
.subckt ilmref vdd vss vref vref_buf trim4 trim3 trim2 trim1 trim0
X0 ntail pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=21.75 pd=151.74 as=21.75 ps=151.74 w=125 l=4
X1 net_510_7 vref_buf ntail ntail sky130_fd_pr__pfet_01v8 ad=3.6 pd=25.3 as=3.9 ps=27 w=25 l=4
X2 ntail vref_buf net_510_7 ntail sky130_fd_pr__pfet_01v8 ad=3.6 pd=25.3 as=3.9 ps=27 w=25 l=4
X3 net_510_7 vref_buf ntail
+ ntail sky130_fd_pr__pfet_01v8 ad=3.6 pd=25.3 as=3.9 ps=27 w=25 l=4
X4 n1 vref ntail ntail sky130_fd_pr__pfet_01v8 ad=3.6 pd=25.3 as=3.9 ps=27 w=25 l=4
X5 net_510_7 net_510_7 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=12.5 pd=26 as=14 ps=29 w=25 l=8
X6 n1 net_510_7 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=12.5 pd=26 as=14 ps=29 w=25 l=8
X7 vref_buf n1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.3 as=1.7 ps=12 w=10 l=1
X8 vref_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=3.6 pd=25.3 as=4.2 ps=29.5 w=25 l=1
X9 ncc vref_buf sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=4
C0 vref_buf vss 12.5f
C1 vref_buf n1 0.8f
.ends
