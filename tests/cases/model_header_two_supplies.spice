* tt
.param MC_MM_SWITCH=0
.temp 25
.param vdd=1.8
.param vdd=1.6
