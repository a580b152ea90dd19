* ilmref Vref against supply

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames

dc vsup 1.1 1.95 0.025
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
wrdata line.txt idd vdd pgate vref
.endc
.end
