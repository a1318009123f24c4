* ncl_th23_1 with parasitics only, written by hand
.subckt ncl_th23_1 X A B C VDD VSS
Cw0 X VSS 1.2e-16
.ends
