* the same devices in blocks, as a schematic writes them, with block ports
* named apart from the nets of the top cell
.subckt block_core e b gnd mid
XQ1a gnd b e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b gnd b e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 gnd mid e sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1_1 mid r1_1 gnd sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR1_2 r1_1 gnd gnd sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_1 e r2_1 gnd sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR2_2 r2_1 mid gnd sky130_fd_pr__res_xhigh_po_1p41 l=64.7
XR3 b mid gnd sky130_fd_pr__res_xhigh_po_1p41 l=28.1
.ends block_core
.subckt block_pair vdd vss p n s
XM1a n n m1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1
XM1b m1_1 n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1
XM1c n n m1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1
XM1d m1_2 n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1
XM2 p n s vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=20
.ends block_pair
.subckt block_bias vdd vss pgate ngate nsrc
Xpair vdd vss pgate ngate nsrc block_pair
XRs nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41
+ l=66.4
XM4a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4
XM4b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4
XM3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1250 l=4 nf=250
.ends block_bias
.subckt block_mirror vdd g a out
XM5a a g vdd vdd sky130_fd_pr__pfet_01v8 w=1090 l=4 nf=218
XM5b1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4
XM5b2 out g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4
.ends block_mirror
.subckt block_startup vdd vss pgate ngate nkick
XM6 nkick pgate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=10 nf=1
XC1 nkick vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XM7 ngate nkick vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1
.ends block_startup
.subckt block_trim vdd vss g out p4 p3 p2 p1 p0 s d3 d2 d1 d0
XMsign s g vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=32
XMt3 d3 g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=16
XMt2 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=8
XMt1 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4
XMt0 d0 g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 nf=2
XSsign s inv out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XSt3 d3 p3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XSt2 d2 p2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XSt1 d1 p1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XSt0 d0 p0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XMinvp inv p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
XMinvn inv p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
.ends block_trim
.subckt block_buffer vdd vss g p n out tail d c
XMtail tail g vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=4 nf=5
XMsrc out g vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=12
XMinn mir n tail vdd sky130_fd_pr__pfet_01v8 w=750 l=4 nf=30
XMinp d p tail vdd sky130_fd_pr__pfet_01v8 w=750 l=4 nf=30
XMla mir mir vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16
XMlb d mir vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16
XMout out d vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12
XRz_1 d rz_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_2 rz_1 rz_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_3 rz_2 rz_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_4 rz_3 c vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XCc c out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends block_buffer
.subckt ilmref vdd vss vref vref_buf trim4 trim3 trim2 trim1 trim0
Xstartup vdd vss pgate ngate nkick block_startup
Xbias    vdd vss pgate ngate nsrc  block_bias
Xmirror  vdd pgate ia vref         block_mirror
Xtrim    vdd vss pgate vref trim4 trim3 trim2 trim1 trim0
+        nsign nseg3 nseg2 nseg1 nseg0 block_trim
Xcore    ia vref vss nb            block_core
Xbuffer  vdd vss pgate vref vref_buf vref_buf ntail n1 ncc block_buffer
.ends ilmref
