* d2s_spacing: converter timing from ring-shaped quadrature inputs
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp

* supplies and RDY
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrdy rdy 0 {vdd}
ehalf half 0 vdd 0 0.5

* bias diode in place of gp_bias
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sine inputs at 7.6 MHz about the ring's crossing level. The differential
* slope at the crossing is 24 mV/ns, close to the ring's 21 mV/ns at tt.
.param fring=7.6meg
vo0p o0p_src 0 sin(0.25 0.25 {fring} 0 0 0)
vo0n o0n_src 0 sin(0.25 0.25 {fring} 0 0 180)
vo2p o2p_src 0 sin(0.25 0.25 {fring} 0 0 -90)
vo2n o2n_src 0 sin(0.25 0.25 {fring} 0 0 90)
ro0p o0p_src o0p 10k
ro0n o0n_src o0n 10k
ro2p o2p_src o2p 10k
ro2n o2n_src o2n 10k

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
save v(ck0) v(ck90) v(o0p) v(o0n) v(half) i(vddc)
tran 0.2n 1.2u 0 0.2n
let half = v(half)[0]

* average four cycles of CK0 from 0.6 us
let t0 = -1
let t1 = -1
meas tran t0 when v(ck0)=$&half rise=1 from=0.6u
meas tran t1 when v(ck0)=$&half rise=5 from=0.6u
let total = 0
let cycle = 1
while cycle < 5
  let tck0 = -1
  let tck90 = -1
  meas tran tck0 when v(ck0)=$&half rise=$&cycle from=0.6u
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
  let d2s_spacing_deg = 180*(total/4)/period
  let d2s_delay_ns = 1e9*(t0 - tcross)
  meas tran iconv avg i(vddc) from=$&t0 to=$&t1
  let idd_d2s_ua = -1e6*iconv
  print d2s_spacing_deg d2s_delay_ns idd_d2s_ua
else
  echo "d2s_spacing: a measurement failed, no figures"
end
.endc
.end
