* rs_case extracted, a hand-written test case for the rppd size check: no .ends
.subckt rs_case A B SUB
X1 net_2 net_1 SUB rppd l=5u w=1u
X2 net_1 A SUB rppd l=10u w=0.5u
X3 B net_2 SUB rppd l=10u w=0.5u
