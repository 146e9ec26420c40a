* rs_case intended netlist, a hand-written test case for the rppd size check: no rppd at all
.subckt rs_case A B SUB
XM1 A B SUB SUB sg13_hv_nmos w=1u l=1u ng=1
.ends rs_case
