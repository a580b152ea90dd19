* ---------------------------------------------------------------------------
* record.inc    start-up waveform for the start-up measurement
* ---------------------------------------------------------------------------

.control
let vsrc  = v(src)
let vdd   = v(vdd)
let vref  = v(vref)
let pgate = v(xdut.pgate)
let idd   = -i(vsup)

set wr_singlescale
set wr_vecnames
wrdata startup.txt vsrc vdd vref pgate idd
.endc
