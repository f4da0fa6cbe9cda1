* gotphase whole macro under supply ripple
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp
.include cells/gotphase.sp

.param code=16

* Ripple on the supply once the macro has started
* The default frequency is the worst that the supply ripple study finds from
* 0.3 to 3 MHz at tt. The run keeps at least 2.5 us and 1.25 ripple cycles.
.param ripple_mhz=2.24
.param ripple_mv=50
.param ripple_start=1.8u
.param ripple_stop={ripple_start + max(2.5u, 1.25 / (ripple_mhz * 1e6))}
vripple ripple 0 sin(0 {ripple_mv * 1e-3} {ripple_mhz * 1e6} {ripple_start})

* Supply through its source resistance and bond-wire inductance
vsup source ripple {vdd}
rsup source vddl 1
lsup vddl vdd 2n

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

.tran 1n {ripple_stop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) v(vdd) v(ripple) i(vsup) v(xmacro.vbl) v(xmacro.rdy)
run
let vbl = v(xmacro.vbl)
let rdy = v(xmacro.rdy)
wrdata ripple.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) v(vdd) v(ripple) i(vsup) vbl rdy
.endc
.end
