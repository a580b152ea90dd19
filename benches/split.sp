* ilmref branch currents from power-up, schematic only
* ---------------------------------------------------------------------------
* split.sp    current split of generator, mirror and core
* ---------------------------------------------------------------------------

* Device currents need the schematic (signoff sim ... --schematic), because
* the extracted netlist renumbers its devices. No row reads this bench.

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)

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
let v_nb = v(xdut.nb)
let v_ia = v(xdut.ia)

set wr_singlescale
set wr_vecnames
wrdata split.txt idd vdd pgate vref igen ia ib ie1 ib1 ie2 ib2 v_nb v_ia
.endc
.end
