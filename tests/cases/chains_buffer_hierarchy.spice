* the nulling resistor in a block whose ports carry the names of the top cell's nets
.subckt block_buffer vdd vss pgate inp inn out ntail n1 ncc
XRz_1 n1 rz_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_2 rz_1 rz_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_3 rz_2 rz_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_4 rz_3 ncc vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XCc ncc out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends block_buffer
.subckt ilmref vdd vss vref vref_buf
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=20
Xbuffer vdd vss pgate vref vref_buf vref_buf ntail n1 ncc block_buffer
.ends ilmref
