* ncl_th23_1 with N split by resistors into the stack side N, the inverter side n_inv and a stub,
* with the port spellings changed in case and continuation lines; written by hand
.subckt ncl_th23_1 X A B C
+ VDD VSS
XMN0 N B nn1 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN1 N C nn1 VSS sg13_lv_nmos
+ w=0.64u l=0.13u
XMN2 nn1 a VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN3 n B nn2 VSS sg13_lv_nmos w=0.64u l=0.13u
XMN4 nn2 C VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMN5 N x nn3 VSS sg13_lv_nmos w=0.36u l=0.13u
XMN6 nn3 A VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN7 nn3 B vss vss sg13_lv_nmos w=0.36u l=0.13u
XMN8 nn3 C VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMN9 X n_inv VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 N A pn1 VDD sg13_lv_pmos w=0.84u l=0.13u
XMP1 pn1 B pn2 VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 pn2 C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP3 N X pn3 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP4 pn3 B pn4 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP5 pn3 C pn4 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP6 pn4 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMP7 pn4 B pn5 VDD sg13_lv_pmos w=0.42u l=0.13u
XMP8 pn5 C vdd VDD sg13_lv_pmos w=0.42u l=0.13u
XMP9 X n_inv VDD VDD sg13_lv_pmos w=1.12u l=0.13u
R0 N n_stub 4.2
R1 n_stub n_inv 3.1
C0 n_inv VSS 0.2f
.ends
