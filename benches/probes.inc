* ---------------------------------------------------------------------------
* probes.inc    branch currents of the ilmref operating point
* ---------------------------------------------------------------------------

.control
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let vds2  = v(xdut.pgate) - v(xdut.xbias.nsrc)
let vsd5a = v(vdd) - v(xdut.ia)

* device currents
let igen = @m.xdut.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ia   = @m.xdut.xmirror.xm5a1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmirror.xm5a2.msky130_fd_pr__pfet_01v8[id]
let ib   = @m.xdut.xmirror.xm5b.msky130_fd_pr__pfet_01v8[id]
let ie1  = @q.xdut.xcore.xq1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ie1  = ie1 + @q.xdut.xcore.xq1c.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq1d.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ie1  = ie1 + @q.xdut.xcore.xq1e.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq1f.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ie1  = ie1 + @q.xdut.xcore.xq1g.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xdut.xcore.xq1h.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ib1  = -@q.xdut.xcore.xq1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib] - @q.xdut.xcore.xq1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let ib1  = ib1 - @q.xdut.xcore.xq1c.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib] - @q.xdut.xcore.xq1d.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let ib1  = ib1 - @q.xdut.xcore.xq1e.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib] - @q.xdut.xcore.xq1f.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let ib1  = ib1 - @q.xdut.xcore.xq1g.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib] - @q.xdut.xcore.xq1h.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let ie2  = @q.xdut.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let ib2  = -@q.xdut.xcore.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]

* resistor values from their branch currents
* The xhigh_po body is a behavioural element, so its value is not a device
* parameter that can be probed.
let ir2 = ia - ie1 - ie2
let ir3 = ib + ib1
let rs  = v(xdut.xbias.nsrc) / igen
let r2  = (v(xdut.ia) - v(xdut.xcore.nb)) / ir2
let r3  = (v(vref) - v(xdut.xcore.nb)) / ir3
let r1  = v(xdut.xcore.nb) / (ir2 + ir3 + ib2)
.endc
