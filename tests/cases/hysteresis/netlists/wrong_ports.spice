* ncl_th23_1 with a D input it does not have, written by hand
.subckt ncl_th23_1 X A B C D VDD VSS
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP9 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
