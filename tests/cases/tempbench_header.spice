.param corner_factor=1
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.temp 0
.param vdd=1.1
