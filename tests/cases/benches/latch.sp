* Stand-in for gmc_integrator: a transconductor that latches
* The plan's transconductor (20 uS) with a cross-coupled pair of up to 2 uA per
* side: 10 uS of positive feedback against 0.2 uS of load, so the 1 mV that
* the startup bench seeds grows with a time constant of about 0.1 us (1 pF over
* 9.8 uS) until each output sits near 10 V from the 1.8 V common mode. The
* startup bench must print this as a latch: settle_us = 1000.
.subckt gmc_integrator inp inn outp outn vc vdd vss
ga outn vss inp inn 10u
gb outp vss inn inp 10u
bla outp vss i = -2u * tanh((v(outp) - v(outn)) / 0.2)
blb outn vss i = 2u * tanh((v(outp) - v(outn)) / 0.2)
rla outp cmx 5meg
rlb outn cmx 5meg
vcmx cmx vss 1.8
ca outp vss 1p
cb outn vss 1p
rdd vdd vss 100k
.ends
