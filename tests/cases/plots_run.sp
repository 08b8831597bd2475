* run at ss, 1.98 V, -20 C, res high, cap high
.param MC_MM_SWITCH=0
.temp -20.0
.param vdd=1.98
