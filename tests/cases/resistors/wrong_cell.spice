* rs_other extracted, a hand-written test case for the rppd size check: a subcircuit of another name
.subckt rs_other A B SUB
X1 B A SUB rppd l=25u w=0.5u
.ends rs_other
