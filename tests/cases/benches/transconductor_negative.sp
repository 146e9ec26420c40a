* Stand-in for gmc_integrator: an ideal transconductor with the sign reversed
* 10 uS x (V_inp - V_inn) is drawn from outp and its negative from outn, so
* Ia (from outn) less Ib (from outp) gives g_m = -20 uS. Each output has
* 5 MOhm to a 1.8 V common mode and 1 pF to vss, so the DC gain is
* g_m / g_node = -20 uS x 5 MOhm = -100 (40 dB, phase 180 degrees), and
* 100 kOhm loads vdd.
.subckt gmc_integrator inp inn outp outn vc vdd vss
ga outp vss inp inn 10u
gb outn vss inn inp 10u
rla outp cmx 5meg
rlb outn cmx 5meg
vcmx cmx vss 1.8
ca outp vss 1p
cb outn vss 1p
rdd vdd vss 100k
.ends
