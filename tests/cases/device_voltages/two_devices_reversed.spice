* The devices of two_devices.spice, XB first
.subckt gmc_integrator inp inn outp outn vc vdd vss
XB db gb sb bb sg13_hv_nmos w=1u l=1u
XA da ga sa ba sg13_hv_nmos w=1u l=1u
.ends gmc_integrator
