* slow_cold
.lib models/cornerMOShv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=3.0
