* ilmref supply rejection and output impedance

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* AC current injector into vref
iout 0 vref dc 0 ac 0

.control
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref

* supply rejection
ac dec 50 10 10meg
let psrr = db(v(vref) / v(vdd))
wrdata psrr.txt psrr

* output impedance, load capacitor included
alter vsup acmag = 0
alter iout acmag = 1
ac dec 50 10 10meg
let zout = mag(v(vref))
wrdata zout.txt zout
.endc
.end
