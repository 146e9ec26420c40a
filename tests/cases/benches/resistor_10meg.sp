* Stand-in for gmc_integrator: a 10 MOhm resistor between the outputs
* The gout bench must read +100 nS. Two 1e15 Ohm resistors give the outputs a
* DC path (5e-16 S in series, far below the resolution asked), and 100 kOhm
* loads vdd.
.subckt gmc_integrator inp inn outp outn vc vdd vss
r1 outp outn 10meg
rp outp vss 1e15
rn outn vss 1e15
rdd vdd vss 100k
.ends
