* A thin-oxide nmos beside the hv one
.subckt gmc_integrator inp inn outp outn vc vdd vss
XM1 mid inp vss vss sg13_hv_nmos w=1u l=1u
XM2 mid inn vss vss sg13_lv_nmos w=1u l=0.13u
.ends gmc_integrator
