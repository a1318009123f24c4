+ w=0.74u l=0.13u
* ncl_th23_1 after a continuation line with nothing to continue, written by hand
.subckt ncl_th23_1 X A B C VDD VSS
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
