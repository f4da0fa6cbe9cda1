* d2s_levels: converter levels from ring-like inputs
.include cells/gp_d2s.sp

* supplies, the converter on its own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ehalf half 0 vdd 0 0.5

* bias diode in place of gp_bias, pulled to VDD while disabled
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable and RDY together after 0.3 us
ven en_src 0 pwl(0 0 0.3u 0 0.305u {vdd})
ren en_src en 1k

* ring-like inputs, 8 MHz, 0 to 0.65 V, complementary
vinp inp_src 0 pulse(0 0.65 0 18n 18n 44.5n 125n)
vinn inn_src 0 pulse(0.65 0 0 18n 18n 44.5n 125n)
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 5f
cinn inn 0 5f

xdut vddc vss vbp en inp inn ck gp_d2s

* load: one sense foot and one store foot of the latch ring, plus wire
xsensefoot vss ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstorefoot vss ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire ck 0 10f

.control
set num_threads=1
save v(ck) v(xdut.pair) v(inp) v(inn) v(half) i(vddc)
echo "d2s_levels: transient to 1.5 us"
tran 0.1n 1.5u
let vmid = v(half)[0]

* sample settled levels mid-phase in four periods, keep the worst
let pairhigh = 10
let pairlow = -10
let ckhigh = 10
let cklow = -10
let cycle = 8
while cycle < 12
  let tlow = cycle*125n + 103n
  let thigh = cycle*125n + 40n
  meas tran vph find v(xdut.pair) at=$&tlow
  meas tran vpl find v(xdut.pair) at=$&thigh
  meas tran vch find v(ck) at=$&thigh
  meas tran vcl find v(ck) at=$&tlow
  if vph lt pairhigh
    let pairhigh = vph
  end
  if vpl gt pairlow
    let pairlow = vpl
  end
  if vch lt ckhigh
    let ckhigh = vch
  end
  if vcl gt cklow
    let cklow = vcl
  end
  let cycle = cycle + 1
end

* duty cycle and delay, one settled period
let trise = -1
let tfall = -1
let tnext = -1
let tcross = -1
meas tran trise when v(ck)=$&vmid rise=1 from=1u
meas tran tfall when v(ck)=$&vmid fall=1 from=$&trise
meas tran tnext when v(ck)=$&vmid rise=1 from=$&tfall
meas tran tcross when v(inp)=v(inn) rise=1 from=1u

* disabled output and currents
meas tran ckoff max v(ck) from=0.05u to=0.3u
meas tran ioff avg i(vddc) from=0.05u to=0.3u
meas tran ion avg i(vddc) from=1u to=1.5u

if (trise > 0) & (tfall > 0) & (tnext > 0) & (tcross > 0)
  let pair_high_v = pairhigh
  let pair_low_v = pairlow
  let ck_high_v = ckhigh
  let ck_low_v = cklow
  let ck_duty_pct = 100*(tfall - trise)/(tnext - trise)
  let ck_delay_ns = 1e9*(trise - tcross)
  let ck_off_v = ckoff
  let idd_ua = -1e6*ion
  let idd_off_ua = -1e6*ioff
  print pair_high_v pair_low_v ck_high_v ck_low_v ck_duty_pct ck_delay_ns ck_off_v idd_ua idd_off_ua
else
  echo "d2s_levels: a measurement failed, no figures"
end
.endc
.end
