* ncl_th22r_1 without the RESET_B pull-up of N, written by hand
.subckt ncl_th22r_1 X A B RESET_B VDD VSS
XMN0 N A nn2 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 nn2 B nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN2 N X nn3 VSS sg13_lv_nmos w=0.36u l=0.13u
XMN3 nn3 A nn1 VSS sg13_lv_nmos w=0.36u l=0.13u
XMN4 nn3 B nn1 VSS sg13_lv_nmos w=0.36u l=0.13u
XMN5 nn1 RESET_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN6 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 N B pn1 VDD sg13_lv_pmos w=0.84u l=0.13u
XMP1 pn1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 N A pn2 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP3 N B pn2 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP4 pn2 X VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP6 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
