* ncl_th23_1 without ports, written by hand
.subckt ncl_th23_1
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
