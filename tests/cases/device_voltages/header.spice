* tt, 3.6 V, 27 C, vc = 1.4 V
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=3.6
.param vc=1.4
