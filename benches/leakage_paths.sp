ncl_th23_1 leakage paths at A=B=C=0 with X low, schematic devices, typ_1p20V_25C

* In this state N is at VDD through the reset stack and X is at VSS. Every
* path below has its own supply source, so each prints the current it draws.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2

* output pmos (XMP9) off with the full supply across it
vout_p out_p_vdd 0 {supply}
xmp9 out_p_x out_p_vdd out_p_vdd out_p_vdd sg13_lv_pmos w=1.12u l=0.13u
vout_p_x out_p_x 0 0

* output nmos (XMN9) on with no drain-source voltage, gate held at VDD by N
vout_n out_n_gate 0 {supply}
xmn9 0 out_n_gate 0 0 sg13_lv_nmos w=0.74u l=0.13u

* set branch A.(B+C): XMN0 || XMN1 over XMN2, all gates low
vset_a set_a_n 0 {supply}
xmn0 set_a_n 0 set_a_mid 0 sg13_lv_nmos w=0.64u l=0.13u
xmn1 set_a_n 0 set_a_mid 0 sg13_lv_nmos w=0.64u l=0.13u
xmn2 set_a_mid 0 0 0 sg13_lv_nmos w=0.64u l=0.13u

* set branch B.C: XMN3 over XMN4, gates low
vset_bc set_bc_n 0 {supply}
xmn3 set_bc_n 0 set_bc_mid 0 sg13_lv_nmos w=0.64u l=0.13u
xmn4 set_bc_mid 0 0 0 sg13_lv_nmos w=0.64u l=0.13u

* hold1: XMN5 gated by X over XMN6 || XMN7 || XMN8, gates low
vhold1 hold1_n 0 {supply}
xmn5 hold1_n 0 hold1_mid 0 sg13_lv_nmos w=0.36u l=0.13u
xmn6 hold1_mid 0 0 0 sg13_lv_nmos w=0.36u l=0.13u
xmn7 hold1_mid 0 0 0 sg13_lv_nmos w=0.36u l=0.13u
xmn8 hold1_mid 0 0 0 sg13_lv_nmos w=0.36u l=0.13u

* one conducting pmos of the reset stack (XMP0..XMP2, 0.84 um) and one of
* hold0 (XMP3..XMP8, 0.42 um): channel at VDD, gate low, so only gate current
vreset_on reset_on 0 {supply}
xmp_reset reset_on 0 reset_on reset_on sg13_lv_pmos w=0.84u l=0.13u
vhold0_on hold0_on 0 {supply}
xmp_hold0 hold0_on 0 hold0_on hold0_on sg13_lv_pmos w=0.42u l=0.13u

.option abstol=1e-16 reltol=1e-6
.control
op
let output_pmos = -i(vout_p)
let output_nmos = -i(vout_n)
let set_a = -i(vset_a)
let set_bc = -i(vset_bc)
let hold1 = -i(vhold1)
let reset_pmos = -i(vreset_on)
let hold0_pmos = -i(vhold0_on)
print output_pmos output_nmos set_a set_bc hold1 reset_pmos hold0_pmos
quit
.endc
.end
