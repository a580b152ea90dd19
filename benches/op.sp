* ilmref operating point from power-up
* ---------------------------------------------------------------------------
* op.sp    operating point and trim code of ilmref
* ---------------------------------------------------------------------------

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* ---------------------------------------------------------------------------
* Buffer load and defeat
* ---------------------------------------------------------------------------

* load current, drawn from vref_buf while the buffer sources it
vload        vref_buf nload      0
iload        nload    0          dc 0

* The defeat resistors tie the tail and vref_buf to a copy of vdd, which
* leaves the tail pfet and the output source at VSD = 0, so vsup then
* carries the core's current alone. The output nfet then sinks up to 20 mA
* from the copy, so the resistors are altered to 0.1 mOhm, which holds the
* output source's VSD near 2 uV (a few ohms left about 15 mV, and 45 % of
* its current). Runs at tt, ss_cold and ff_hot
* and 1.1, 1.2 and 1.95 V with and without these elements at rest differed
* by at most 3 nV in every figure.
edefeat      ndefeat  0          vdd 0 1
rdefeat_tail ndefeat  xdut.ntail 1e15
rdefeat_out  ndefeat  vref_buf   1e15

.control
option klu reltol = 1e-5
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Operating point at code 0
* ---------------------------------------------------------------------------

* At the reltol and solver of the search's own points, which takes this
* point over. KLU is set again, since the session runs no .noise.
op
let idd      = -i(vsup)
let pgate    = v(xdut.pgate)
let vds2     = v(xdut.pgate) - v(xdut.nsrc)
let vsd5a    = v(vdd) - v(xdut.ia)
let vsrc     = v(src)
let celsius  = v(celsius)
let vref_buf = v(vref_buf)
wrdata op.txt idd vdd pgate vref vds2 vsd5a vsrc celsius vref_buf
set op_plot = $curplot

* ---------------------------------------------------------------------------
* Buffer points at code 0
* ---------------------------------------------------------------------------

* Each point writes its own file right after its op, so a point that did
* not converge leaves a file without data, which the measurement refuses.

* 100 nA sunk
alter iload dc = -100n
op
let idd      = -i(vsup)
let pgate    = v(xdut.pgate)
let vsrc     = v(src)
let celsius  = v(celsius)
let vref_buf = v(vref_buf)
let iload    = i(vload)
wrdata buffer_sink.txt idd vdd pgate vref vsrc celsius vref_buf iload

* 100 nA sourced
alter iload dc = 100n
op
let idd      = -i(vsup)
let pgate    = v(xdut.pgate)
let vsrc     = v(src)
let celsius  = v(celsius)
let vref_buf = v(vref_buf)
let iload    = i(vload)
wrdata buffer_source.txt idd vdd pgate vref vsrc celsius vref_buf iload
alter iload dc = 0

* core alone
alter rdefeat_tail resistance = 100u
alter rdefeat_out  resistance = 100u
op
let idd      = -i(vsup)
let pgate    = v(xdut.pgate)
let vsrc     = v(src)
let celsius  = v(celsius)
let vref_buf = v(vref_buf)
let vsd_tail = v(vdd) - v(xdut.ntail)
let vsd_out  = v(vdd) - v(vref_buf)
wrdata buffer_defeat.txt idd vdd pgate vref vsrc celsius vref_buf vsd_tail vsd_out
alter rdefeat_tail resistance = 1e15
alter rdefeat_out  resistance = 1e15

setplot $op_plot
set trim_search_first
.endc

* ---------------------------------------------------------------------------
* Trim codes, searched at 27 C and 1.2 V alone
* ---------------------------------------------------------------------------

.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/buffer_search.inc
.end
