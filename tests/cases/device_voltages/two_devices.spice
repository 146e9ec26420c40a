* Two hv nmos on inner nets of their own, XA first
.subckt gmc_integrator inp inn outp outn vc vdd vss
XA da ga sa ba sg13_hv_nmos w=1u l=1u
XB db gb sb bb sg13_hv_nmos w=1u l=1u
.ends gmc_integrator
