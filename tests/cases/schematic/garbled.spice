* gmc_integrator case, a length in words
.subckt gmc_integrator inp inn outp outn vc vdd vss
XM1A1 outn inp m1a vss sg13_hv_nmos w=10.000u l=10.00u ng=2 m=1
XM2A1 a inp m2a vss sg13_hv_nmos w=1.750u l=ten ng=2 m=1
XMP1A outp outp s vdd sg13_hv_pmos w=4.000u l=10.00u ng=2 m=1
XR1 vdd r1 vss rppd w=0.50u l=26.90u m=1 b=0
XCA1 outp vss cap_cmim w=9.08e-6 l=9.08e-6 m=1
.ends
