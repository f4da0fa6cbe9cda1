* gotphase whole macro, phases from enable with the timing chain probed
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp
.include cells/gotphase.sp

.param code=16

* Supply
vdd vdd 0 {vdd}

* Reference current with its source impedance
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* Enable at 0.1 us with a 5 ns edge
ven enable 0 pwl(0 0 0.1u 0 0.105u {vdd})
ren enable en 1k

* Trim code through the driver's resistance
vtrim4 trim4r 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3r 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2r 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1r 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0r 0 {vdd*(code-2*floor(code/2))}
rtrim4 trim4r trim4 1k
rtrim3 trim3r trim3 1k
rtrim2 trim2r trim2 1k
rtrim1 trim1r trim1 1k
rtrim0 trim0r trim0 1k

xmacro vdd 0 iref en trim4 trim3 trim2 trim1 trim0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gotphase

* Rated load on every phase
cl0 ph0 0 200f
cl1 ph1 0 200f
cl2 ph2 0 200f
cl3 ph3 0 200f
cl4 ph4 0 200f
cl5 ph5 0 200f
cl6 ph6 0 200f
cl7 ph7 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) v(vdd) i(vdd) v(xmacro.vbl) v(xmacro.xosc.isw) v(xmacro.xosc.xbias.a)
save v(xmacro.o0p) v(xmacro.o0n) v(xmacro.o2p) v(xmacro.o2n)
save v(xmacro.ck0) v(xmacro.ck90) v(xmacro.ck180) v(xmacro.ck270)
save v(xmacro.q0) v(xmacro.q1) v(xmacro.q2) v(xmacro.q3) v(xmacro.qb0) v(xmacro.qb1) v(xmacro.qb2) v(xmacro.qb3)
tran 1n 2.8u 0 1n
let vbl = v(xmacro.vbl)
let vref = v(xmacro.xosc.isw)
let vctat = v(xmacro.xosc.xbias.a)
let o0p = v(xmacro.o0p)
let o0n = v(xmacro.o0n)
let o2p = v(xmacro.o2p)
let o2n = v(xmacro.o2n)
let ck0 = v(xmacro.ck0)
let ck90 = v(xmacro.ck90)
let ck180 = v(xmacro.ck180)
let ck270 = v(xmacro.ck270)
let q0 = v(xmacro.q0)
let q1 = v(xmacro.q1)
let q2 = v(xmacro.q2)
let q3 = v(xmacro.q3)
let qb0 = v(xmacro.qb0)
let qb1 = v(xmacro.qb1)
let qb2 = v(xmacro.qb2)
let qb3 = v(xmacro.qb3)
wrdata split.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) vbl vref vctat v(vdd) i(vdd) o0p o0n o2p o2n ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3
.endc
.end
