* Two schematic devices on the same nets
.subckt gmc_integrator inp inn outp outn vc vdd vss
XMIA1 outp nr vdd vdd sg13_hv_pmos w=7.030u l=10.00u ng=2 m=1
XMIA2 vdd nr outp vdd sg13_hv_pmos w=7.030u l=10.00u ng=2 m=1
.ends
