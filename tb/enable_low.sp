* gotphase held disabled
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp
.include cells/gotphase.sp

* Supply and reference current with its source impedance
vdd vdd 0 {vdd}
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* Hold EN low through the driver
ven enable 0 0
ren enable en 1k

* Trim code 16
vtrim4 trim4r 0 {vdd}
rtrim4 trim4r trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xmacro vdd 0 iref en trim4 trim3 trim2 trim1 trim0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gotphase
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
save v(vdd) v(iref) i(vdd) v(xmacro.vbl) v(xmacro.o0p) v(xmacro.o0n) v(xmacro.ck0) v(xmacro.ck90) v(xmacro.ck180) v(xmacro.ck270) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* Hold the macro off long enough for the pin to settle
tran 2n 2u
let idd = -i(vdd)
meas tran idd_off avg idd from=1.5u to=2u
meas tran iref_pin_off_v find v(iref) at=2u
meas tran vbl_off_v max v(xmacro.vbl) from=1.5u to=2u
meas tran ring_off_v max v(xmacro.o0n) from=1.5u to=2u
meas tran ck0_off_v max v(xmacro.ck0) from=1.5u to=2u
meas tran ck90_off_v max v(xmacro.ck90) from=1.5u to=2u
meas tran ck180_off_v max v(xmacro.ck180) from=1.5u to=2u
meas tran ck270_off_v max v(xmacro.ck270) from=1.5u to=2u
meas tran ph0_swing_v pp v(ph0) from=1.5u to=2u
let idd_off_ua = idd_off * 1e6
print idd_off_ua iref_pin_off_v vbl_off_v ring_off_v ck0_off_v ck90_off_v ck180_off_v ck270_off_v ph0_swing_v

* Read every phase output at the end of the disabled window
meas tran supply_v find v(vdd) at=2u
meas tran ph0_off_v find v(ph0) at=2u
meas tran ph1_off_v find v(ph1) at=2u
meas tran ph2_off_v find v(ph2) at=2u
meas tran ph3_off_v find v(ph3) at=2u
meas tran ph4_off_v find v(ph4) at=2u
meas tran ph5_off_v find v(ph5) at=2u
meas tran ph6_off_v find v(ph6) at=2u
meas tran ph7_off_v find v(ph7) at=2u
print ph0_off_v ph1_off_v ph2_off_v ph3_off_v ph4_off_v ph5_off_v ph6_off_v ph7_off_v

* PH0 to PH3 are held low and PH4 to PH7 high, the rotation state before PH0 rises
compose lows values $&ph0_off_v $&ph1_off_v $&ph2_off_v $&ph3_off_v
compose highs values $&ph4_off_v $&ph5_off_v $&ph6_off_v $&ph7_off_v
let ph_low_off_v = vecmax(abs(lows))
let ph_high_drop_v = vecmax(abs(supply_v - highs))
print ph_low_off_v ph_high_drop_v
.endc
.end
