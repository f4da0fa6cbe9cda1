ring_quadrature: O0 to O2 quadrature of gp_ring under its bias and converters, code 16
.include cells/gp_ring.sp

* Feed the supply
vdd vdd 0 {vdd}

* Feed IREF through its source impedance
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* Set trim code 16 through the pin resistance
vtrimhi trimhi 0 {vdd}
rtrim4 trimhi trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Enable with a 1 ns edge at 0.1 us
ven enable 0 pwl(0 0 100n 0 101n {vdd})
ren enable en 1k

* Bias the ring
xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbt vbp isw gp_bias
xreplica vdd 0 vbt vbp isw enb vbl vw rdy vrep vrep gp_replica_bias
cvbt vbt 0 20f
cvbp vbp 0 20f
cisw isw 0 5f
crdy rdy 0 5f
cvw vw 0 5f
cenb enb 0 10f

* Drawn ring
xring vdd 0 vbt vbl vw rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_ring

* Load O0 and O2 with the four converters
xck0 vdd 0 vbp rdy o0p o0n ck0 gp_d2s
xck90 vdd 0 vbp rdy o2p o2n ck90 gp_d2s
xck180 vdd 0 vbp rdy o0n o0p ck180 gp_d2s
xck270 vdd 0 vbp rdy o2n o2p ck270 gp_d2s
cck0 ck0 0 10f
cck90 ck90 0 10f
cck180 ck180 0 10f
cck270 ck270 0 10f

.control
set num_threads=1
save o0p o0n o2p o2n vbl rdy
echo "ring_quadrature: transient to 3.4 us"
tran 1n 3.4u
let d0 = v(o0p) - v(o0n)
let d2 = v(o2p) - v(o2n)
let valid = 1
let worst = 0

* Step over three ring periods after the bias has settled
let t0 = -1
meas tran t0 when d0=0 rise=1 from=2.6u
if t0 < 0
  let valid = 0
end
let cycle = 0
while (cycle < 3) & (valid > 0)
  let t1 = -1
  let r2 = -1
  let f0 = -1
  let f2 = -1
  meas tran t1 when d0=0 rise=1 from=$&t0+1n
  meas tran r2 when d2=0 rise=1 from=$&t0
  meas tran f0 when d0=0 fall=1 from=$&t0
  meas tran f2 when d2=0 fall=1 from=$&f0
  if (t1 < 0) | (r2 < 0) | (f0 < 0) | (f2 < 0)
    let valid = 0
    break
  end
  let period = t1 - t0
  let rising = abs(360*(r2 - t0)/period - 90)
  let falling = abs(360*(f2 - f0)/period - 90)
  if rising > worst
    let worst = rising
  end
  if falling > worst
    let worst = falling
  end
  let t0 = t1
  let cycle = cycle + 1
end

* Report figures only from complete measurements
if valid > 0
  let quadrature_error_deg = worst
  let fring_mhz = 1e-6/period
  meas tran swing_v max v(o0p) from=2.6u to=3.4u
  print quadrature_error_deg fring_mhz swing_v
else
  echo "ring_quadrature: fewer than three ring periods after 2.6 us, no figures"
end
.endc
.end
