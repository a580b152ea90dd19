* ---------------------------------------------------------------------------
* fixture.inc    supply, load and power-up seed for ilmref benches
* ---------------------------------------------------------------------------

* supply and load
* ngspice starts a transient from the DC value of the source, not from its
* PWL value at time zero, so the DC value is held at 0 V for the power-up and
* set to the end of the ramp only afterwards.
.param supply_dc=0
vsup src 0 dc {supply_dc} ac 1 pwl(0 0 10u {vstart})
rsrc src vdd 10
xdut vdd 0 vref vref_buf trim4 trim3 trim2 trim1 trim0 ilmref

* trim pins, two's complement code
* A high pin follows the supply, as a pin tied to vdd does at power-up.
.include $ROOT/benches/trim_pins.inc
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* vref_buf at its heaviest load
cbuf vref_buf 0 20p

* temperature probe
btemp celsius 0 v=temper

* seeds, set from the power-up transient
.param seed_pgate=0 seed_ngate=0 seed_nkick=0 seed_nsrc=0
.param seed_ia=0 seed_nb=0 seed_vref=0
.param seed_ntail=0 seed_n1=0 seed_ncc=0 seed_vref_buf=0
.nodeset v(xdut.pgate)={seed_pgate} v(xdut.ngate)={seed_ngate}
.nodeset v(xdut.nkick)={seed_nkick} v(xdut.nsrc)={seed_nsrc}
.nodeset v(xdut.ia)={seed_ia} v(xdut.nb)={seed_nb} v(vref)={seed_vref}
.nodeset v(xdut.ntail)={seed_ntail} v(xdut.n1)={seed_n1} v(xdut.ncc)={seed_ncc}
.nodeset v(vref_buf)={seed_vref_buf}

.control
set num_threads=1

* power-up transient
* Operating points are seeded from its last sample, because the zero-current
* state also solves every DC analysis. The DC solver can still reach the
* running state from dead seeds, so the last sample is written out and the
* measurement holds it to the running windows as well.
* KLU serves the power-up, and the sparse solver is set again for what
* follows, because KLU breaks .noise. Benches that run no .noise or .ac set
* KLU again for their operating points. A 20 us step over
* 1.5 ms leaves every corner, supply end and temperature end within 0.1 %
* of its operating point, and the seeded operating point within 1 uV of
* the one seeded by a 3 ms power-up at 5 us.
option klu
tran 20u 1.5m
option sparse
let last = length(time) - 1
let powerup_time  = time[last]
let powerup_idd   = -i(vsup)[last]
let powerup_vdd   = v(vdd)[last]
let powerup_pgate = v(xdut.pgate)[last]
let powerup_vref  = v(vref)[last]
echo "time idd vdd pgate vref" > powerup.txt
echo "$&powerup_time $&powerup_idd $&powerup_vdd $&powerup_pgate $&powerup_vref" >> powerup.txt
let seed = v(xdut.pgate)[last]
alterparam seed_pgate = $&seed
let seed = v(xdut.ngate)[last]
alterparam seed_ngate = $&seed
let seed = v(xdut.nkick)[last]
alterparam seed_nkick = $&seed
let seed = v(xdut.nsrc)[last]
alterparam seed_nsrc = $&seed
let seed = v(xdut.ia)[last]
alterparam seed_ia = $&seed
let seed = v(xdut.nb)[last]
alterparam seed_nb = $&seed
let seed = v(vref)[last]
alterparam seed_vref = $&seed
let seed = v(xdut.ntail)[last]
alterparam seed_ntail = $&seed
let seed = v(xdut.n1)[last]
alterparam seed_n1 = $&seed
let seed = v(xdut.ncc)[last]
alterparam seed_ncc = $&seed
let seed = v(vref_buf)[last]
alterparam seed_vref_buf = $&seed
let seed = v(src)[last]
alterparam supply_dc = $&seed
reset
.endc
