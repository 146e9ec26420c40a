* Stand-in for gmc_integrator: an ideal transconductor with +2 mV of input offset
* Ia - Ib = 20 uS x (V_inp - V_inn + 2 mV), so the outputs are equal at
* V_inp - V_inn = -2 mV and the offset bench must print vos_mv = +2.
.subckt gmc_integrator inp inn outp outn vc vdd vss
ba outn vss i = 10u * (v(inp,inn) + 2m)
bb outp vss i = -10u * (v(inp,inn) + 2m)
rla outp cmx 5meg
rlb outn cmx 5meg
vcmx cmx vss 1.8
rdd vdd vss 100k
.ends
