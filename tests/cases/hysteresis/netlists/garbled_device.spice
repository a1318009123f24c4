* ncl_th23_1 with a device line that has lost its bulk node, written by hand
.subckt ncl_th23_1 X A B C VDD VSS
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP9 X N VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
