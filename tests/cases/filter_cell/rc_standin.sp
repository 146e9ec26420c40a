* Stand-in for gmc_integrator: a linear transconductor behind an RC delay
* The differential input drives 1 kOhm into 15 pF (RC = 15 ns), and the
* voltage on the capacitor draws Ia = 10 uS x v(d) from outn and Ib = -Ia
* from outp, so g_m = +20 uS and the phase at 138 kHz is -atan(omega RC),
* a delay of atan(omega RC) / omega = 14.99915 ns. Each output has 12.5 MOhm
* to a 1.8 V common mode and 1.1 pF to vss, and 30 fF joins the outputs, so a
* floating source sees 40 nS and 2 Im(Y) / omega = 1.1 pF + 2 x 30 fF =
* 1.16 pF. Each input has 0.7 pF to vss and 50 fF joins the inputs, so in
* antiphase each input reads 0.7 pF + 2 x 50 fF = 0.8 pF. The common mode is
* 1.8 V, and 100 kOhm loads vdd, 33 uA at 3.3 V.
.subckt gmc_integrator inp inn outp outn vc vdd vss
ed d0 vss inp inn 1
rd d0 d 1k
cd d vss 15p
ga outn vss d vss 10u
gb outp vss vss d 10u
rla outp cmx 12.5meg
rlb outn cmx 12.5meg
vcmx cmx vss 1.8
ca outp vss 1.1p
cb outn vss 1.1p
cab outp outn 30f
cia inp vss 0.7p
cib inn vss 0.7p
cinn inp inn 50f
rdd vdd vss 100k
.ends
