* buffer of the schematic, the feedback gate behind a pin of an instance
.subckt pair_side drain gate tail
XM1 drain gate tail tail sky130_fd_pr__pfet_01v8 w=750 l=4 nf=30
.ends pair_side

.subckt ilmref_buffer vdd vss pgate inp inn out ntail n1 ncc
XMtail ntail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=4 nf=5
XMsrc  out   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=12
Xinn   nmir  inn   ntail pair_side
Xinp   n1    inp   ntail pair_side
XMla   nmir  nmir  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16
XMlb   n1    nmir  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=8 nf=16
XMout  out   n1    vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12
XRz_1  n1    ncc   vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XCc    ncc   out   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends ilmref_buffer

.subckt ilmref vdd vss vref vref_buf trim4 trim3 trim2 trim1 trim0
Xbias    vdd vss pgate vref ilmref_core_stub
Xbuffer  vdd vss pgate vref vref_buf vref_buf ntail n1 ncc ilmref_buffer
.ends ilmref

.subckt ilmref_core_stub vdd vss pgate vref
XM5b vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=840 l=4 nf=168
.ends ilmref_core_stub
