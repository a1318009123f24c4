* ncl_th23_1 without its VSS port, written by hand
.subckt ncl_th23_1 X A B C VDD
XMP9 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
