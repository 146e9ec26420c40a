* wiring case: a value that is not a number
Cw0 outp vss 3ee-15
