ncl_th22r_1 A fall to X fall with B=0 RESET_B=1 from held DATA, typ_1p20V_25C, slew 0.6408 ns, load 23.4 fF

* kit models and the extracted cell
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/ncl_th22r_1.spice
.temp 25

.param supply=1.2
.param slew=0.6408n
.param load=23.4f
.param ramp={slew/0.6}
.param rise_a=1n
.param rise_b=2n
.param fall_b=4n
.param fall_a=6n

xcell x a b reset_b vdd vss ncl_th22r_1
vvdd vdd 0 {supply}
vvss vss 0 0
cload x 0 {load}

* A and B set X, B falls and X holds, then A is the measured edge
vreset reset_b 0 {supply}
vb b 0 pwl(0 0 {rise_b} 0 {rise_b+100p} {supply} {fall_b} {supply} {fall_b+100p} 0)
va a 0 pwl(0 0 {rise_a} 0 {rise_a+100p} {supply} {fall_a} {supply} {fall_a+ramp} 0)

.tran 1p 10n 0 1p

.meas tran input_slew trig v(a) val={0.8*supply} fall=1 targ v(a) val={0.2*supply} fall=1
.meas tran x_before find v(x) at={fall_a}
.meas tran delay trig v(a) val={0.5*supply} fall=1 targ v(x) val={0.5*supply} fall=1
.meas tran transition trig v(x) val={0.8*supply} fall=1 targ v(x) val={0.2*supply} fall=1
.meas tran x_after find v(x) at=10n

.end
