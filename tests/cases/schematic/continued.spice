* gmc_integrator case, continuation lines, comments and a closing .end
.subckt gmc_integrator inp inn outp outn
+ vc vdd vss
* input stack
XM1A1 outn inp m1a vss sg13_hv_nmos
+ w=10u l=10u ng=2
XM2A1 a inp m2a vss sg13_hv_nmos w=1750n l=10.00u ng=2 m=1

XMP1A outp outp s vdd sg13_hv_pmos w=4.000u l=10.00u ng=2
XR1 vdd r1 vss rppd w=0.5e-6 l=26.9e-6 b=0
XCA1 outp vss cap_cmim w=9.08u l=9.08u
.ends gmc_integrator
.end
