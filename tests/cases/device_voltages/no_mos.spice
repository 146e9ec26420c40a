* The block with its resistor and capacitor alone
.subckt gmc_integrator inp inn outp outn vc vdd vss
XR1 vdd r1 vss rppd w=0.50u l=27.57u m=1 b=0
XCA1 outp vss cap_cmim w=9.08e-06 l=9.08e-06 m=1
.ends gmc_integrator
