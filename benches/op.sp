* op bench (scratch)
vsup src 0 dc {vdd} pwl(0 0 10u {vdd})
rsrc src vdd 100
xdut vdd 0 vref ilmref
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.control
save v(vref) i(vsup)
tran 2u 1m
meas tran vr find v(vref) at=1m
meas tran idd find i(vsup) at=1m
let idd_ua = -idd*1e6
let vref_mv = vr*1e3
print vref_mv idd_ua
.endc
.end
