* ilmref Vref against temperature

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames

dc temp 0 70 5
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
wrdata temp.txt idd vdd pgate vref
.endc
.end
