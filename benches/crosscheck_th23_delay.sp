ncl_th23_1 A rise to X rise with B=1 C=0 from NULL, typ_1p20V_25C, slew 0.3294 ns, load 39 fF

* kit models and the extracted cell
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/ncl_th23_1.spice
.temp 25

.param supply=1.2
.param slew=0.3294n
.param load=39f
.param ramp={slew/0.6}
.param start_b=1n
.param start_a=4n

xcell x a b c vdd vss ncl_th23_1
vvdd vdd 0 {supply}
vvss vss 0 0
cload x 0 {load}

* B rises first and leaves X low, then A is the measured edge
vb b 0 pwl(0 0 {start_b} 0 {start_b+100p} {supply})
vc c 0 0
va a 0 pwl(0 0 {start_a} 0 {start_a+ramp} {supply})

.tran 1p 8n 0 1p

.meas tran input_slew trig v(a) val={0.2*supply} rise=1 targ v(a) val={0.8*supply} rise=1
.meas tran x_before find v(x) at={start_a}
.meas tran delay trig v(a) val={0.5*supply} rise=1 targ v(x) val={0.5*supply} rise=1
.meas tran transition trig v(x) val={0.2*supply} rise=1 targ v(x) val={0.8*supply} rise=1
.meas tran x_after find v(x) at=8n

.end
