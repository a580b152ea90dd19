* ilmref start-up bench
* ---------------------------------------------------------------------------
* startup.sp    power-up and power-off restart of ilmref
* ---------------------------------------------------------------------------

.param ramp=1e-5

* ---------------------------------------------------------------------------
* Supply and load
* ---------------------------------------------------------------------------

* ramp, 11 ms settle, 2 ms fall, 10 ms off, ramp again
vsup src 0 dc 0 pwl(0              0
+                   {ramp}         {vdd}
+                   {ramp+11m}     {vdd}
+                   {ramp+13m}     0
+                   {ramp+23m}     0
+                   {2*ramp+23m}   {vdd})
rsrc src vdd 10

xdut vdd 0 vref vref_buf trim4 trim3 trim2 trim1 trim0 ilmref
.include $ROOT/benches/trim_pins.inc
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbuf vref_buf 0 20p

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------

.control
set num_threads=1

* The stop time leaves 10 ms of settling after the second ramp for ramps up
* to 2 ms.
save v(src) v(vdd) v(vref) v(vref_buf) v(xdut.pgate) i(vsup)
* KLU and Gear integration at a 50 us step. Trapezoidal integration rings
* on this netlist above a 10 us step, while Gear at 50 us stays within
* 0.04 percentage points of the 10 us trapezoidal run at every corner.
option klu method=gear
tran 1u 37m 0 50u
.endc

.include $ROOT/benches/record.inc

* vref_buf beside vref, on the same time points
.control
let vref_buf = v(vref_buf)
wrdata startup_buffer.txt vref vref_buf
.endc

.end
