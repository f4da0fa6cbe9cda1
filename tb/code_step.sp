* gotphase code steps at both ends of the trim range
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp
.include cells/gotphase.sp

* Step times, shared with gotphase.code_step
.param up=2.0u down=2.6u edge=5n

* Supply
vdd vdd 0 {vdd}

* Reference currents with their source impedance
ireflow 0 ireflow dc 10u
rreflow ireflow 0 10meg
creflow ireflow 0 1p
irefhigh 0 irefhigh dc 10u
rrefhigh irefhigh 0 10meg
crefhigh irefhigh 0 1p

* Enable at 0.1 us with a 5 ns edge
ven enable 0 pwl(0 0 0.1u 0 0.105u {vdd})
ren enable en 1k

* Step code 0 to 1 and back on TRIM0
vstep0 step0r 0 pwl(0 0 {up} 0 {up+edge} {vdd} {down} {vdd} {down+edge} 0)
rlow0 step0r low0 1k
rlow1 0 low1 1k
rlow2 0 low2 1k
rlow3 0 low3 1k
rlow4 0 low4 1k

* Step code 31 to 30 and back on TRIM0
vstep31 step31r 0 pwl(0 {vdd} {up} {vdd} {up+edge} 0 {down} 0 {down+edge} {vdd})
vhigh high 0 {vdd}
rhigh0 step31r high0 1k
rhigh1 high high1 1k
rhigh2 high high2 1k
rhigh3 high high3 1k
rhigh4 high high4 1k

xlow vdd 0 ireflow en low4 low3 low2 low1 low0 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 gotphase
xhigh vdd 0 irefhigh en high4 high3 high2 high1 high0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gotphase

* Rated load on every phase
cl0 pl0 0 200f
cl1 pl1 0 200f
cl2 pl2 0 200f
cl3 pl3 0 200f
cl4 pl4 0 200f
cl5 pl5 0 200f
cl6 pl6 0 200f
cl7 pl7 0 200f
ch0 ph0 0 200f
ch1 ph1 0 200f
ch2 ph2 0 200f
ch3 ph3 0 200f
ch4 ph4 0 200f
ch5 ph5 0 200f
ch6 ph6 0 200f
ch7 ph7 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en vdd low0 high0 xlow.rdy xhigh.rdy xlow.xosc.vrep xlow.xosc.isw xhigh.xosc.vrep xhigh.xosc.isw
tran 1n 3.6u 0 1n
let low_rdy = v(xlow.rdy)
let high_rdy = v(xhigh.rdy)
let low_vrep = v(xlow.xosc.vrep)
let low_vref = v(xlow.xosc.isw)
let high_vrep = v(xhigh.xosc.vrep)
let high_vref = v(xhigh.xosc.isw)
wrdata code_step.txt v(en) v(vdd) v(low0) v(high0) v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) low_rdy high_rdy low_vrep low_vref high_vrep high_vref
.endc
.end
