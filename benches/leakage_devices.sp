sg13_lv_nmos and sg13_lv_pmos at W = 1 um: off current in channel and junction parts, gate current and on-current

* Every device below sits in its own testbench with its own ammeters. The
* study substitutes the corner into the .lib, .temp and supply lines.
*   off       drain at the supply, gate, source and body at their rail
*   source    the source current of the off bench (the channel alone)
*   junction  the off bench with the source raised to the drain's level
*   gate      gate at the far rail, drain, source and body at their rail
*   on        gate and drain at the far rail, source and body at their rail
* Stacks are two minimum-length devices in series with their gates tied.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.2
.param width=1u

vhigh high 0 {supply}

* nmos, L = 0.13 um
vn130_off n130_off_d 0 {supply}
xn130_off n130_off_d 0 n130_off_s 0 sg13_lv_nmos w={width} l=0.13u
vn130_source n130_off_s 0 0
vn130_junction n130_junction_d 0 {supply}
xn130_junction n130_junction_d 0 high 0 sg13_lv_nmos w={width} l=0.13u
vn130_gate n130_gate_g 0 {supply}
xn130_gate 0 n130_gate_g 0 0 sg13_lv_nmos w={width} l=0.13u
vn130_on n130_on_d 0 {supply}
xn130_on n130_on_d high 0 0 sg13_lv_nmos w={width} l=0.13u

* nmos, L = 0.26 um
vn260_off n260_off_d 0 {supply}
xn260_off n260_off_d 0 n260_off_s 0 sg13_lv_nmos w={width} l=0.26u
vn260_source n260_off_s 0 0
vn260_junction n260_junction_d 0 {supply}
xn260_junction n260_junction_d 0 high 0 sg13_lv_nmos w={width} l=0.26u
vn260_gate n260_gate_g 0 {supply}
xn260_gate 0 n260_gate_g 0 0 sg13_lv_nmos w={width} l=0.26u
vn260_on n260_on_d 0 {supply}
xn260_on n260_on_d high 0 0 sg13_lv_nmos w={width} l=0.26u

* nmos, L = 0.50 um
vn500_off n500_off_d 0 {supply}
xn500_off n500_off_d 0 n500_off_s 0 sg13_lv_nmos w={width} l=0.5u
vn500_source n500_off_s 0 0
vn500_junction n500_junction_d 0 {supply}
xn500_junction n500_junction_d 0 high 0 sg13_lv_nmos w={width} l=0.5u
vn500_gate n500_gate_g 0 {supply}
xn500_gate 0 n500_gate_g 0 0 sg13_lv_nmos w={width} l=0.5u
vn500_on n500_on_d 0 {supply}
xn500_on n500_on_d high 0 0 sg13_lv_nmos w={width} l=0.5u

* nmos, two of L = 0.13 um in series
vn2x130_off n2x130_off_d 0 {supply}
xn2x130_off_top n2x130_off_d 0 n2x130_off_m 0 sg13_lv_nmos w={width} l=0.13u
xn2x130_off_bottom n2x130_off_m 0 n2x130_off_s 0 sg13_lv_nmos w={width} l=0.13u
vn2x130_source n2x130_off_s 0 0
vn2x130_junction n2x130_junction_d 0 {supply}
xn2x130_junction_top n2x130_junction_d 0 n2x130_junction_m 0 sg13_lv_nmos w={width} l=0.13u
xn2x130_junction_bottom n2x130_junction_m 0 high 0 sg13_lv_nmos w={width} l=0.13u
vn2x130_gate n2x130_gate_g 0 {supply}
xn2x130_gate_top 0 n2x130_gate_g n2x130_gate_m 0 sg13_lv_nmos w={width} l=0.13u
xn2x130_gate_bottom n2x130_gate_m n2x130_gate_g 0 0 sg13_lv_nmos w={width} l=0.13u
vn2x130_on n2x130_on_d 0 {supply}
xn2x130_on_top n2x130_on_d high n2x130_on_m 0 sg13_lv_nmos w={width} l=0.13u
xn2x130_on_bottom n2x130_on_m high 0 0 sg13_lv_nmos w={width} l=0.13u

* pmos, L = 0.13 um
vp130_off p130_off_d 0 0
xp130_off p130_off_d high p130_off_s high sg13_lv_pmos w={width} l=0.13u
vp130_source p130_off_s 0 {supply}
vp130_junction p130_junction_d 0 0
xp130_junction p130_junction_d high 0 high sg13_lv_pmos w={width} l=0.13u
vp130_gate p130_gate_g 0 0
xp130_gate high p130_gate_g high high sg13_lv_pmos w={width} l=0.13u
vp130_on p130_on_d 0 0
xp130_on p130_on_d 0 high high sg13_lv_pmos w={width} l=0.13u

* pmos, L = 0.26 um
vp260_off p260_off_d 0 0
xp260_off p260_off_d high p260_off_s high sg13_lv_pmos w={width} l=0.26u
vp260_source p260_off_s 0 {supply}
vp260_junction p260_junction_d 0 0
xp260_junction p260_junction_d high 0 high sg13_lv_pmos w={width} l=0.26u
vp260_gate p260_gate_g 0 0
xp260_gate high p260_gate_g high high sg13_lv_pmos w={width} l=0.26u
vp260_on p260_on_d 0 0
xp260_on p260_on_d 0 high high sg13_lv_pmos w={width} l=0.26u

* pmos, L = 0.50 um
vp500_off p500_off_d 0 0
xp500_off p500_off_d high p500_off_s high sg13_lv_pmos w={width} l=0.5u
vp500_source p500_off_s 0 {supply}
vp500_junction p500_junction_d 0 0
xp500_junction p500_junction_d high 0 high sg13_lv_pmos w={width} l=0.5u
vp500_gate p500_gate_g 0 0
xp500_gate high p500_gate_g high high sg13_lv_pmos w={width} l=0.5u
vp500_on p500_on_d 0 0
xp500_on p500_on_d 0 high high sg13_lv_pmos w={width} l=0.5u

* pmos, two of L = 0.13 um in series
vp2x130_off p2x130_off_d 0 0
xp2x130_off_bottom p2x130_off_d high p2x130_off_m high sg13_lv_pmos w={width} l=0.13u
xp2x130_off_top p2x130_off_m high p2x130_off_s high sg13_lv_pmos w={width} l=0.13u
vp2x130_source p2x130_off_s 0 {supply}
vp2x130_junction p2x130_junction_d 0 0
xp2x130_junction_bottom p2x130_junction_d high p2x130_junction_m high sg13_lv_pmos w={width} l=0.13u
xp2x130_junction_top p2x130_junction_m high 0 high sg13_lv_pmos w={width} l=0.13u
vp2x130_gate p2x130_gate_g 0 0
xp2x130_gate_bottom high p2x130_gate_g p2x130_gate_m high sg13_lv_pmos w={width} l=0.13u
xp2x130_gate_top p2x130_gate_m p2x130_gate_g high high sg13_lv_pmos w={width} l=0.13u
vp2x130_on p2x130_on_d 0 0
xp2x130_on_bottom p2x130_on_d 0 p2x130_on_m high sg13_lv_pmos w={width} l=0.13u
xp2x130_on_top p2x130_on_m 0 high high sg13_lv_pmos w={width} l=0.13u

.option abstol=1e-16 reltol=1e-6
.control
op
let n130_off = -i(vn130_off)
let n130_source = i(vn130_source)
let n130_junction = -i(vn130_junction)
let n130_gate = -i(vn130_gate)
let n130_on = -i(vn130_on)
let n260_off = -i(vn260_off)
let n260_source = i(vn260_source)
let n260_junction = -i(vn260_junction)
let n260_gate = -i(vn260_gate)
let n260_on = -i(vn260_on)
let n500_off = -i(vn500_off)
let n500_source = i(vn500_source)
let n500_junction = -i(vn500_junction)
let n500_gate = -i(vn500_gate)
let n500_on = -i(vn500_on)
let n2x130_off = -i(vn2x130_off)
let n2x130_source = i(vn2x130_source)
let n2x130_junction = -i(vn2x130_junction)
let n2x130_gate = -i(vn2x130_gate)
let n2x130_on = -i(vn2x130_on)
let p130_off = i(vp130_off)
let p130_source = -i(vp130_source)
let p130_junction = i(vp130_junction)
let p130_gate = i(vp130_gate)
let p130_on = i(vp130_on)
let p260_off = i(vp260_off)
let p260_source = -i(vp260_source)
let p260_junction = i(vp260_junction)
let p260_gate = i(vp260_gate)
let p260_on = i(vp260_on)
let p500_off = i(vp500_off)
let p500_source = -i(vp500_source)
let p500_junction = i(vp500_junction)
let p500_gate = i(vp500_gate)
let p500_on = i(vp500_on)
let p2x130_off = i(vp2x130_off)
let p2x130_source = -i(vp2x130_source)
let p2x130_junction = i(vp2x130_junction)
let p2x130_gate = i(vp2x130_gate)
let p2x130_on = i(vp2x130_on)
print n130_off n130_source n130_junction n130_gate n130_on
print n260_off n260_source n260_junction n260_gate n260_on
print n500_off n500_source n500_junction n500_gate n500_on
print n2x130_off n2x130_source n2x130_junction n2x130_gate n2x130_on
print p130_off p130_source p130_junction p130_gate p130_on
print p260_off p260_source p260_junction p260_gate p260_on
print p500_off p500_source p500_junction p500_gate p500_on
print p2x130_off p2x130_source p2x130_junction p2x130_gate p2x130_on
quit
.endc
.end
