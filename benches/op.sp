* ilmref operating point from power-up

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

.control
op
.endc

.include $ROOT/benches/probes.inc

.control
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref vds2 vsd5a igen ia ib ie1 ib1 ie2 ib2 rs r1 r2 r3
.endc
.end
