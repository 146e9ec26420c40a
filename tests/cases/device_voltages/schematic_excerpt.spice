* Excerpt of build/schematic/gmc_integrator.spice, the output stage of side A
.subckt gmc_integrator inp inn outp outn vc vdd vss
XMC1A s outp vdd vdd sg13_hv_pmos w=6.000u l=4.00u ng=2 m=1
XMP1A outp outp s vdd sg13_hv_pmos w=4.100u l=10.00u ng=2 m=1
XMP2A outp outn s vdd sg13_hv_pmos w=4.080u l=10.00u ng=2 m=1
XMIA outp nr vdd vdd sg13_hv_pmos w=14.060u l=10.00u ng=4 m=1
XM3A1 outp vc m3a vss sg13_hv_nmos w=11.880u l=10.00u ng=4 m=1
.ends
