* rs_case extracted, a hand-written test case for the rppd size check: w of the 1 um segment 1.1 % wide
.subckt rs_case A B SUB
X1 net_2 net_1 SUB rppd l=5u w=1.011u
X2 net_1 A SUB rppd l=10u w=0.5u
X3 B net_2 SUB rppd l=10u w=0.5u
Cw0 A SUB 1.1698e-16
Rfloat0 net_0_18_1_93 0 1e15
.ends rs_case
