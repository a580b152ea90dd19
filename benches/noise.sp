* ilmref output noise

.param vstart = {vdd}
.include $ROOT/benches/fixture.inc

* AC current injectors across each resistor
* The xhigh_po body is noiseless in ngspice, so its thermal noise is added by
* the measurement from these transfer impedances.
iinj_r1 xdut.nb 0           dc 0 ac 0
iinj_r2 xdut.ia xdut.nb     dc 0 ac 0
iinj_r3 vref xdut.nb        dc 0 ac 0
iinj_rs xdut.nsrc 0         dc 0 ac 0
iinj_rz xdut.ncc xdut.n1    dc 0 ac 0

* reference resistors
* Two lengths give the sheet and head resistance of the kit's unit at this
* corner, from which the measurement values every resistor of the netlist.
* The buffer's nulling resistor is of the 0p35 width, with its own pair.
vref_short      nref_short      0 dc 0.1
vref_long       nref_long       0 dc 0.1
vref_short_0p35 nref_short_0p35 0 dc 0.1
vref_long_0p35  nref_long_0p35  0 dc 0.1
xref_short      nref_short      0 0 sky130_fd_pr__res_xhigh_po_1p41 l=10
xref_long       nref_long       0 0 sky130_fd_pr__res_xhigh_po_1p41 l=100
xref_short_0p35 nref_short_0p35 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xref_long_0p35  nref_long_0p35  0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100

.control
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let rshort = 0.1 / -i(vref_short)
let rlong  = 0.1 / -i(vref_long)
let rshort_0p35 = 0.1 / -i(vref_short_0p35)
let rlong_0p35  = 0.1 / -i(vref_long_0p35)
set wr_singlescale
set wr_vecnames
wrdata op.txt idd vdd pgate vref vref_buf rshort rlong rshort_0p35 rlong_0p35

* The last argument adds the noise of every device, as spectra in plot
* noise1 and band totals in plot noise2. The extracted netlist numbers its
* devices anew, so both plots are written whole, and the measurement places
* each device by the nets of its terminals.
noise v(vref) vsup dec 20 10 100k 1
setplot noise1
wrdata devices_density.txt all
let density = onoise_spectrum
wrdata spectrum.txt density
setplot noise2
wrdata devices_total.txt all
let vn     = onoise_total
let fstart = 10
let fstop  = 100k
wrdata noise.txt vn fstart fstop

* the same at vref_buf, in plots noise3 and noise4
noise v(vref_buf) vsup dec 20 10 100k 1
setplot noise3
wrdata buffer_devices_density.txt all
let density = onoise_spectrum
wrdata buffer_spectrum.txt density
setplot noise4
wrdata buffer_devices_total.txt all
let vn     = onoise_total
let fstart = 10
let fstop  = 100k
wrdata buffer_noise.txt vn fstart fstop

* transfer impedance of each resistor to vref and vref_buf
alter vsup acmag = 0
foreach resistor r1 r2 r3 rs rz
  alter iinj_$resistor acmag = 1
  ac dec 20 10 100k
  let z = mag(v(vref))
  wrdata impedance_$resistor z
  let z = mag(v(vref_buf))
  wrdata buffer_impedance_$resistor z
  alter iinj_$resistor acmag = 0
end
.endc
.end
