* not a threshold gate: X is a NAND of A and the end of a two-inverter loop, so it oscillates
* once A rises; written by hand
.subckt ncl_th23_1 X A B C VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP1 X n2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 X A m VSS sg13_lv_nmos w=0.36u l=0.13u
XN1 m n2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XP2 n1 X VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN2 n1 X VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XP3 n2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN3 n2 n1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
.ends
