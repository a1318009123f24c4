* race of the two requests of ncl_mutex_1: 1 ps apart in both orders, and together
vvdd vdd 0 {vdd}
vvss vss 0 0

* R1 first, R2 1 ps later
vr1a r1a 0 pwl(0 0 1n 0 1.02n {vdd})
vr2a r2a 0 pwl(0 0 1.001n 0 1.021n {vdd})
xr1first g1a g2a r1a r2a vdd vss ncl_mutex_1

* R2 first, R1 1 ps later
vr1b r1b 0 pwl(0 0 1.001n 0 1.021n {vdd})
vr2b r2b 0 pwl(0 0 1n 0 1.02n {vdd})
xr2first g1b g2b r1b r2b vdd vss ncl_mutex_1

* both together
vr1c r1c 0 pwl(0 0 1n 0 1.02n {vdd})
vr2c r2c 0 pwl(0 0 1n 0 1.02n {vdd})
xtie g1c g2c r1c r2c vdd vss ncl_mutex_1

* each grant drives about two gate loads
cg1a g1a 0 5f
cg2a g2a 0 5f
cg1b g1b 0 5f
cg2b g2b 0 5f
cg1c g1c 0 5f
cg2c g2c 0 5f

* the grants never overlap, so their sum rises with the winner
bwina wina 0 v = v(g1a) + v(g2a)
bwinb winb 0 v = v(g1b) + v(g2b)

.control
tran 1p 7n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* grants high 5 ns after the later request
meas tran g1a_end find v(g1a) at=6.021n
meas tran g2a_end find v(g2a) at=6.021n
meas tran g1b_end find v(g1b) at=6.021n
meas tran g2b_end find v(g2b) at=6.021n
meas tran g1c_end find v(g1c) at=6.02n
meas tran g2c_end find v(g2c) at=6.02n
let grants_r1_first = (g1a_end gt half) + (g2a_end gt half)
let grants_r2_first = (g1b_end gt half) + (g2b_end gt half)
let grants_tie = (g1c_end gt half) + (g2c_end gt half)

* the highest level of the grant that is low at the end
meas tran g1a_peak max v(g1a) from=1n to=6.021n
meas tran g2a_peak max v(g2a) from=1n to=6.021n
meas tran g1b_peak max v(g1b) from=1n to=6.021n
meas tran g2b_peak max v(g2b) from=1n to=6.021n
let a_won_1 = g1a_end gt half
let b_won_1 = g1b_end gt half
let loser_peak_pct_r1_first = 100 * (a_won_1 * g2a_peak + (1 - a_won_1) * g1a_peak) / supply
let loser_peak_pct_r2_first = 100 * (b_won_1 * g2b_peak + (1 - b_won_1) * g1b_peak) / supply

* from the later request to the winning grant, both at 50 %
meas tran delay_a trig v(r2a) val=$&half rise=1 targ v(wina) val=$&half rise=1
meas tran delay_b trig v(r1b) val=$&half rise=1 targ v(winb) val=$&half rise=1
let grant_delay_ps_r1_first = delay_a * 1e12
let grant_delay_ps_r2_first = delay_b * 1e12

print grants_r1_first grants_r2_first grants_tie
print loser_peak_pct_r1_first loser_peak_pct_r2_first
print grant_delay_ps_r1_first grant_delay_ps_r2_first
.endc
.end
