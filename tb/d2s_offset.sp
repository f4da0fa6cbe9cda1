* d2s_offset: converter input offset and headroom at the crossing
.include cells/gp_d2s.sp

* supplies and bias unit
vdd vdd 0 {vdd}
vrdy rdy 0 {vdd}
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs about the ring's crossing level at tt
.param vcm=0.25
vdiff diff 0 0
einp inp 0 vol='vcm + v(diff)/2'
einn inn 0 vol='vcm - v(diff)/2'

xdut vdd 0 vbp rdy inp inn ck gp_d2s
cck ck 0 20f

.control
set num_threads=1
op
let tail_v = v(xdut.tail)
let tail_room_v = v(vdd) - v(xdut.tail)
let diode_v = v(xdut.diode)
let pair_room_v = v(xdut.tail) - v(xdut.diode)
let idd_balance_ua = -1e6*i(vdd)
print tail_room_v pair_room_v diode_v idd_balance_ua

* find the input that puts CK at mid-supply
dc vdiff -0.1 0.1 0.0002
let half = 0.5*v(vdd)[0]
let offset = 1
meas dc offset when v(ck)=half
meas dc switch_v find v(xdut.pair) when v(ck)=half
meas dc pair_top_v max v(xdut.pair)
meas dc pair_bottom_v min v(xdut.pair)
let offset_mv = 1e3*offset
print offset_mv switch_v pair_top_v pair_bottom_v
.endc
.end
