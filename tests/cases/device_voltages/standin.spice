* Stand-in block: one hv nmos and one hv pmos in series, numbered and turned as extraction leaves them
.subckt gmc_integrator inp inn outp outn vc vdd vss
X1 tail inp mid vss sg13_hv_nmos w=1u l=1u
X2 mid vc vdd vdd sg13_hv_pmos w=1u l=1u
R1 outp mid 1k
R2 outn vss 1meg
R3 tail vss 100k
.ends gmc_integrator
