* Stand-in for gmc_integrator: a transconductor with a known cubic term
* Each side carries i = g v + k v^3 with v = V_inp - V_inn, g = 10 uS and
* k = 2.5 uA/V^3. For v = A sin(wt) with A = 0.4 V, v^3 = (3/4) A^3 sin(wt)
* - (1/4) A^3 sin(3wt), so the third harmonic over the fundamental is
* (k A^3 / 4) / (g A + 3 k A^3 / 4) = 4e-8 / 4.12e-6 = 0.97087 %, and no other
* harmonic is present. The cube is written as a product, because ngspice
* raises a negative base to a power as zero.
.subckt gmc_integrator inp inn outp outn vc vdd vss
ba outn vss i = 10u * v(inp,inn) + 2.5u * v(inp,inn) * v(inp,inn) * v(inp,inn)
bb outp vss i = -(10u * v(inp,inn) + 2.5u * v(inp,inn) * v(inp,inn) * v(inp,inn))
rla outp cmx 5meg
rlb outn cmx 5meg
vcmx cmx vss 1.8
rdd vdd vss 100k
.ends
