* ilmref output noise

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* AC current injectors across each resistor
* The xhigh_po body is noiseless in ngspice, so its thermal noise is added by
* the measurement from these transfer impedances.
iinj_r1 xdut.xcore.nb 0            dc 0 ac 0
iinj_r2 xdut.ia xdut.xcore.nb      dc 0 ac 0
iinj_r3 vref xdut.xcore.nb         dc 0 ac 0
iinj_rs xdut.xbias.nsrc 0          dc 0 ac 0

.control
op
.endc

.include $ROOT/benches/probes.inc

.control
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref rs r1 r2 r3

noise v(vref) vsup dec 20 10 100k
setplot noise1
let density = onoise_spectrum
wrdata spectrum.txt density
setplot noise2
let vn     = onoise_total
let fstart = 10
let fstop  = 100k
wrdata noise.txt vn fstart fstop

* transfer impedance of each resistor to vref
alter vsup acmag = 0
foreach resistor r1 r2 r3 rs
  alter iinj_$resistor acmag = 1
  ac dec 20 10 100k
  let z = mag(v(vref))
  wrdata impedance_$resistor z
  alter iinj_$resistor acmag = 0
end
.endc
.end
