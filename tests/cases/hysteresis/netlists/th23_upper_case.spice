* ncl_th23_1 with its subckt name in upper case and an internal net named last_change, written by hand
.SUBCKT NCL_TH23_1 X A B C VDD VSS
XMN0 N B nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 N C nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN2 nn1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN3 N B nn2 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN4 nn2 C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN5 N X last_change VSS sg13_lv_nmos w=0.36u l=0.13u
XMN6 last_change A VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN7 last_change B VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN8 last_change C VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN9 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 N A pn1 VDD sg13_lv_pmos w=0.84u l=0.13u
XMP1 pn1 B pn2 VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 pn2 C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP3 N X pn3 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP4 pn3 B pn4 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP5 pn3 C pn4 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP6 pn4 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP7 pn4 B pn5 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP8 pn5 C VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP9 X N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS NCL_TH23_1
