* stand-in for the extracted integrator, written here for the runner's test: no devices, only its ports
.subckt gmc_integrator inp inn outp outn vc vdd vss
.ends gmc_integrator
