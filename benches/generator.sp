* ilmref generator current against temperature
* ---------------------------------------------------------------------------
* generator.sp    generator current and Rs drop over temperature
* ---------------------------------------------------------------------------

* igen is the current of Rs itself, read at rend1, the head resistor in series
* with the body inside the kit's res_xhigh_po subcircuit. The kit model at this
* corner and temperature therefore sets it, whatever Rs is drawn.
.save all @r.xdut.xbias.xrs.rend1[i]

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames

* temperature sweep
* Rs keeps its value of the corner temperature here (ngspice drops the xhigh_po
* coefficients), so igen lacks that share. The ratio of vrs to VT does not.
dc temp 0 70 1
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let vrs   = v(xdut.xbias.nsrc)
let igen  = @r.xdut.xbias.xrs.rend1[i]

wrdata generator.txt idd vdd pgate vref vrs igen
.endc
.end
