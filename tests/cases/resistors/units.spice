* rs_case extracted, a hand-written test case for the rppd size check: the same sizes written in metres and with continuation lines
.subckt rs_case A B SUB
X1 net_2 net_1 SUB rppd
+ l=5e-06 w=1000n
X2 net_1 A SUB rppd l=0.00001 w=0.5e-6
X3 B net_2 SUB rppd l = 10u w = 0.5u b=0
Cw0 A SUB 1.1698e-16
Rfloat0 net_0_18_1_93 0 1e15
.ends rs_case
