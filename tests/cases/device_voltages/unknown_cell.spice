* The stand-in with an instance of a cell that no library defines
.subckt gmc_integrator inp inn outp outn vc vdd vss
X1 tail inp mid vss sg13_hv_nmos w=1u l=1u
X2 mid vc vdd vdd sg13_hv_pmos w=1u l=1u
X3 outp mid no_such_cell
R3 tail vss 100k
.ends gmc_integrator
