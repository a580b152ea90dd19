* the flat cells with the switch of trim2 on ia in place of vref
.subckt ilmref vdd vss vref vref_buf trim4 trim3 trim2 trim1 trim0
X0 vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 vss vref ia sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 vss nb ia sky130_fd_pr__pnp_05v5_W3p40L3p40
X10 vdd pgate vref vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X11 vref pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X12 ia pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X13 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X14 vdd pgate pgate vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X15 vdd pgate ngate vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X20 net_262_49 ngate ngate vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=9 as=4 ps=9 w=8 l=8
X21 vss ngate net_262_49 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.8 pd=16.7 as=4 ps=9 w=8 l=8
X22 ngate ngate net_244_49 vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=9 as=4 ps=9 w=8 l=8
X23 net_244_49 ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=9 as=2.8 ps=16.7 w=8 l=8
X30 nsrc ngate pgate vss sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=9 as=4 ps=9 w=8 l=8
X40 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=4
X41 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.8 pd=16.7 as=0 ps=0 w=8 l=8
X42 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
X50 nkick pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=17.5 pd=71 as=17.5 ps=71 w=35 l=10
X51 ngate nkick vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.5 ps=3 w=1 l=8
X52 nkick vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X60 nb net_286_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
X61 vss net_286_47 vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
X62 net_294_03 ia vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
X63 net_294_03 nb vss sky130_fd_pr__res_xhigh_po_1p41 l=64.7
X64 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=28.1
X65 nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=66.4
X70 nsign pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X71 vdd pgate nseg3 vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X72 nseg2 pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X73 nseg1 pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X74 nseg0 pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=4
X80 nsign net_301_12 vref vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X81 vref trim3 nseg3 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X82 nseg2 trim2 ia vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X83 nseg1 trim1 vref vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X84 nseg0 trim0 vref vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X85 net_301_12 trim4 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X86 vss trim4 net_301_12 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=1
X90 ntail pgate vdd vdd sky130_fd_pr__pfet_01v8 ad=21.75 pd=151.74 as=21.75 ps=151.74 w=125 l=4
X91 vdd pgate vref_buf vdd sky130_fd_pr__pfet_01v8 ad=43.5 pd=303.48 as=50.75 ps=354.06 w=300 l=1
X92 net_410_22 vref_buf ntail vdd sky130_fd_pr__pfet_01v8 ad=108.75 pd=758.7 as=116 ps=809.28 w=750 l=4
X93 ntail vref n1 vdd sky130_fd_pr__pfet_01v8 ad=116 pd=809.28 as=108.75 ps=758.7 w=750 l=4
X94 net_410_22 net_410_22 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=200 pd=416 as=225 ps=468 w=400 l=8
X95 vss net_410_22 n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=225 pd=468 as=200 ps=416 w=400 l=8
X96 vref_buf n1 vss vss sky130_fd_pr__nfet_01v8 ad=17.4 pd=123.48 as=20.3 ps=144.06 w=120 l=1
X97 vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=1
X100 n1 net_430_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=50.16
X101 net_430_10 net_430_20 vss sky130_fd_pr__res_xhigh_po_0p35 l=50.16
X102 net_430_30 net_430_20 vss sky130_fd_pr__res_xhigh_po_0p35 l=50.16
X103 net_430_30 ncc vss sky130_fd_pr__res_xhigh_po_0p35 l=50.16
X104 ncc vref_buf sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 ngate nsrc 3.7e-14
Cw1 net_262_49 vss 2.9e-17
.ends ilmref
