* a netlist of another cell, written by hand
.subckt nokit_inv_1 Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
