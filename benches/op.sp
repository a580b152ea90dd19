* ilmref operating point from power-up
* ---------------------------------------------------------------------------
* op.sp    operating point and trim code of ilmref
* ---------------------------------------------------------------------------

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* operating point at code 0
* At the reltol and solver of the search's own points, which takes this
* point over. KLU is set again, since the session runs no .noise.
.control
option klu reltol = 1e-5
op
let idd     = -i(vsup)
let pgate   = v(xdut.pgate)
let vds2    = v(xdut.pgate) - v(xdut.nsrc)
let vsd5a   = v(vdd) - v(xdut.ia)
let vsrc    = v(src)
let celsius = v(celsius)
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref vds2 vsd5a vsrc celsius
set trim_search_first
.endc

* trim code, searched at 27 C and 1.2 V alone
.include $ROOT/benches/trim_search.inc
.end
