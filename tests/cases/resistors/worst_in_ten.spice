* rs_case extracted, a hand-written test case for the rppd size check: the 5 um segment 0.5 % long and a 10 um one 0.8 % short
.subckt rs_case A B SUB
X1 net_2 net_1 SUB rppd l=5.025u w=1u
X2 net_1 A SUB rppd l=9.92u w=0.5u
X3 B net_2 SUB rppd l=10u w=0.5u
Cw0 A SUB 1.1698e-16
Rfloat0 net_0_18_1_93 0 1e15
.ends rs_case
