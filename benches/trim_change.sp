* ilmref trim code changed while running
* ---------------------------------------------------------------------------
* trim_change.sp    code steps on a running ilmref
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, load and pins
* ---------------------------------------------------------------------------

vsup src 0 dc 0 pwl(0 0 10u {vdd})
rsrc src vdd 10

xdut vdd 0 vref vref_buf trim4 trim3 trim2 trim1 trim0 ilmref
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbuf vref_buf 0 20p

* code 0 to 2 ms, +15 to 3 ms, -16 to 4 ms, then 0 again
* Edges of 1 us through 1 kOhm, as a logic output driving the pins.
vtrim4 ntrim4 0 pwl(0 0 3m 0 {3m+1u} {vdd} 4m {vdd} {4m+1u} 0)
vlow   nlow   0 pwl(0 0 2m 0 {2m+1u} {vdd} 3m {vdd} {3m+1u} 0)
rtrim4 ntrim4 trim4 1k
rtrim3 nlow   trim3 1k
rtrim2 nlow   trim2 1k
rtrim1 nlow   trim1 1k
rtrim0 nlow   trim0 1k

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(src) v(vdd) v(vref) v(xdut.pgate) i(vsup) v(trim4) v(trim0)
* KLU and Gear as in the start-up bench, at a step short against the
* output time constant of about 2 us
option klu method=gear
tran 1u 5m 0 1u
let vsrc  = v(src)
let vdd   = v(vdd)
let vref  = v(vref)
let pgate = v(xdut.pgate)
let idd   = -i(vsup)
let sign  = v(trim4)
let low   = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata trim_change.txt vsrc vdd vref pgate idd sign low
.endc

.end
