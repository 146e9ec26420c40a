* The unit of sizing/moscap.toml in the form of an extracted netlist, written here,
* with pre_layout = 0 as Magic extracts it and 10 fF of wiring on the gate
.subckt table_unit G B
X0 B G B B sg13_hv_nmos w=10u l=10u pre_layout=0
Cw0 B G 10f
.ends table_unit
