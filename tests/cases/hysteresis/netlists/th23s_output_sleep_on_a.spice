* ncl_th23s_1 with the header and sleep pull-down of X gated by A instead of SLEEP, edited by hand from spice/ncl_th23s_1.spice
.subckt ncl_th23s_1 X A B C SLEEP VDD VSS
XMN0 SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN1 N A nn2 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN2 nn2 B nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN3 nn2 C nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN4 N B nn3 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN5 nn3 C nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN6 nn1 SLEEP_B nn4 VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 nn4 SLEEP_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN8 X N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN9 X A VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMP0 SLEEP_B SLEEP pn1 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP1 pn1 SLEEP VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP2 N A pn2 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP3 N B pn3 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP4 pn3 C pn2 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP5 pn2 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP6 pn2 C VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP7 N SLEEP_B pn4 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP8 pn4 SLEEP_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP9 X N pn5 VDD sg13_lv_pmos w=1.12u l=0.13u
XMP10 pn5 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
