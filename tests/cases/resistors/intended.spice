* rs_case intended netlist, a hand-written test case for the rppd size check
.subckt rs_case A B SUB
XR1 A n1 SUB rppd w=0.50u l=10.0u b=0
XR2 n1 n2 SUB rppd w=1.00u l=5.0u b=0
XR3 n2 B SUB rppd w=0.50u l=10.0u b=0
.ends rs_case
