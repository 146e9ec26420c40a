* rs_case extracted, a hand-written test case for the rppd size check: the three segments merged into one
.subckt rs_case A B SUB
X1 B A SUB rppd l=25u w=0.5u
Cw0 A SUB 1.1698e-16
Rfloat0 net_0_18_1_93 0 1e15
.ends rs_case
