* ncl_th23_1 with a resistor from A to B, written by hand
.subckt ncl_th23_1 X A B C VDD VSS
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R0 A B 12.5
.ends
