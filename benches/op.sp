* ilmref operating point from power-up

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let vds2  = v(xdut.pgate) - v(xdut.nsrc)
let vsd5a = v(vdd) - v(xdut.ia)
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref vds2 vsd5a
.endc
.end
