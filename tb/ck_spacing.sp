* ck_spacing: CK0 to CK90 spacing of the oscillator with its converters
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gotphase.sp

* supplies, converters on their own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ehalf half 0 vdd 0 0.5

* reference current with its source impedance
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* enable at 0.1 us, code 16
ven enable 0 pwl(0 0 0.1u 0 0.105u {vdd})
ren enable en 1k
vtrim4 trim4r 0 {vdd}
rtrim4 trim4r trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xosc vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbp vbl rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_oscillator

* converters and the latch ring as in the macro
xck0 vddc 0 vbp rdy o0p o0n ck0 gp_d2s
xck90 vddc 0 vbp rdy o2p o2n ck90 gp_d2s
xck180 vddc 0 vbp rdy o0n o0p ck180 gp_d2s
xck270 vddc 0 vbp rdy o2n o2p ck270 gp_d2s
cck0 ck0 0 10f
cck90 ck90 0 10f
cck180 ck180 0 10f
cck270 ck270 0 10f
xlatches vdd 0 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 rdy gp_latch_ring
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cqb0 qb0 0 10f
cqb1 qb1 0 10f
cqb2 qb2 0 10f
cqb3 qb3 0 10f

.control
set num_threads=1
save v(ck0) v(ck90) v(o0p) v(o0n) v(o2p) v(o2n) v(half) i(vddc)
tran 1n 2.2u 0 1n
let half = v(half)[0]

* average four cycles of CK0 from 1.5 us
let t0 = -1
let t1 = -1
meas tran t0 when v(ck0)=$&half rise=1 from=1.5u
meas tran t1 when v(ck0)=$&half rise=5 from=1.5u
let total = 0
let cycle = 1
while cycle < 5
  let tck0 = -1
  let tck90 = -1
  meas tran tck0 when v(ck0)=$&half rise=$&cycle from=1.5u
  meas tran tck90 when v(ck90)=$&half rise=1 from=$&tck0
  let total = total + tck90 - tck0
  let cycle = cycle + 1
end

* delay from the O0 crossing to CK0
let tcross = -1
let tcrossfrom = t0 - 40n
meas tran tcross when v(o0p)=v(o0n) rise=1 from=$&tcrossfrom
if (t0 > 0) & (t1 > t0) & (tcross > 0) & (tcross < t0)
  let period = (t1 - t0)/4
  let ck_spacing_deg = 180*(total/4)/period
  let fck_mhz = 1e-6/period
  let ck_delay_ns = 1e9*(t0 - tcross)
  meas tran iconv avg i(vddc) from=$&t0 to=$&t1
  let idd_d2s_ua = -1e6*iconv
  print ck_spacing_deg fck_mhz ck_delay_ns idd_d2s_ua
else
  echo "ck_spacing: a measurement failed, no figures"
end
.endc
.end
