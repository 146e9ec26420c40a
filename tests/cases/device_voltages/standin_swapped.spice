* The stand-in with drain and source of both devices swapped
.subckt gmc_integrator inp inn outp outn vc vdd vss
X1 mid inp tail vss sg13_hv_nmos w=1u l=1u
X2 vdd vc mid vdd sg13_hv_pmos w=1u l=1u
R1 outp mid 1k
R2 outn vss 1meg
R3 tail vss 100k
.ends gmc_integrator
