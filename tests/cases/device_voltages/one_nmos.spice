* One hv nmos, its drain on an inner net and its source on vss
.subckt gmc_integrator inp inn outp outn vc vdd vss
XM1 mid inp vss vss sg13_hv_nmos w=1u l=1u
.ends gmc_integrator
