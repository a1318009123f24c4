* ncl_dregs_1 with the hold gate of rail 0 (XMP4, gate Q0) shorted: hand-edited from ncl_dregs_1.prelayout.spice,
* its drain pn2 joined to its source VDD and the device removed
.subckt ncl_dregs_1 Q0 Q1 D0 D1 KI SLEEP VDD VSS
XMN0 SLEEP_B SLEEP VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN1 N0 D0 nn1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN2 nn1 KI FOOT VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN3 N0 Q0 FOOT VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN4 N1 D1 nn2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN5 nn2 KI FOOT VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN6 N1 Q1 FOOT VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN7 FOOT SLEEP_B nn3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN8 nn3 SLEEP_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN9 Q0 N0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 Q0 SLEEP VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMN11 Q1 N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN12 Q1 SLEEP VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 m=1
XMP0 SLEEP_B SLEEP pn1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP1 pn1 SLEEP VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP2 N0 D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP3 N0 KI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP5 N0 SLEEP_B pn3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP6 pn3 SLEEP_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP7 N1 D1 pn4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP8 N1 KI pn4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP9 pn4 Q1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP10 N1 SLEEP_B pn5 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP11 pn5 SLEEP_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMP12 Q0 N0 pn6 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP13 pn6 SLEEP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP14 Q1 N1 pn7 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP15 pn7 SLEEP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
