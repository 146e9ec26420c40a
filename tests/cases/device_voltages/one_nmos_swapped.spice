* The nmos of one_nmos.spice with drain and source swapped
.subckt gmc_integrator inp inn outp outn vc vdd vss
XM1 vss inp mid vss sg13_hv_nmos w=1u l=1u
.ends gmc_integrator
