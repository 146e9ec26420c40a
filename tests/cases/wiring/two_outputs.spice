* wiring case: 3 fF and 1.5 fF to ground, 0.5 fF between the outputs, a device left out
.subckt block outp outn vss
X1 outp vss cap_cmim l=9.08u w=9.08u
Cw0 outp vss 3e-15
Cw1 outn vss 1.5f
Cw2 outp outn 5e-16
Cw3 a vss 2e-15
.ends
