* Stand-in for gmc_integrator: a -10 MOhm resistor between the outputs
* The gout bench must keep the sign and read -100 nS.
.subckt gmc_integrator inp inn outp outn vc vdd vss
r1 outp outn -10meg
rp outp vss 1e15
rn outn vss 1e15
rdd vdd vss 100k
.ends
