* Schematic of the stand-in
.subckt gmc_integrator inp inn outp outn vc vdd vss
XMN mid inp tail vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMP mid vc vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
R1 outp mid 1k
R2 outn vss 1meg
R3 tail vss 100k
.ends
