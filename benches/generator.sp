* ilmref generator current against temperature
* ---------------------------------------------------------------------------
* generator.sp    generator current and Rs drop over temperature
* ---------------------------------------------------------------------------

* igen is the drain current of M2, so this bench needs the schematic
* (signoff sim ... --schematic). No row reads it.
.save all @m.xdut.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]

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
let vrs   = v(xdut.nsrc)
let igen  = @m.xdut.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]

wrdata generator.txt idd vdd pgate vref vrs igen
.endc
.end
