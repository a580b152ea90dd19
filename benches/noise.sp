* ilmref output noise

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames

op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
wrdata op.txt idd vdd pgate vref

noise v(vref) vsup dec 20 10 100k
setplot noise2
let vn     = onoise_total
let fstart = 10
let fstop  = 100k
wrdata noise.txt vn fstart fstop
.endc
.end
