replica_regulation: VREP against VREF for gp_replica_bias driving the ring, code 16
.include cells/gp_replica_bias.sp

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

* Bias
xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbt vbp isw gp_bias
cvbt vbt 0 20f
cvbp vbp 0 20f
cenb enb 0 10f

* Drawn replica, its feedback input tied to VREP as in the oscillator
xreplica vdd 0 vbt vbp isw enb vbl vw rdy vrep vrep gp_replica_bias

* Load VBL and RDY with the ring
xring vdd 0 vbt vbl vw rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_ring
co0p o0p 0 100f
co0n o0n 0 100f
co1p o1p 0 100f
co1n o1n 0 100f
co2p o2p 0 100f
co2n o2n 0 100f
co3p o3p 0 100f
co3n o3n 0 100f

.control
set num_threads=1
save vrep isw vbl rdy vdd
echo "replica_regulation: transient to 3 us"
tran 0.5n 3u
let valid = 1

* Average over the last 0.5 us, past the loop's settling
meas tran vref_avg avg v(isw) from=2.5u to=3u
meas tran vrep_avg avg v(vrep) from=2.5u to=3u
meas tran vbl_avg avg v(vbl) from=2.5u to=3u
meas tran rdy_min min v(rdy) from=2.5u to=3u
let vhalf = v(vdd)[0]/2
let trdy = -1
meas tran trdy when v(rdy)=$&vhalf rise=1
if trdy < 0
  let valid = 0
end

* Report figures only from complete measurements
if valid > 0
  let regulation_error_mv = 1000*abs(vrep_avg - vref_avg)
  let ready_us = 1e6*(trdy - 100n)
  print regulation_error_mv ready_us vref_avg vrep_avg vbl_avg rdy_min
else
  echo "replica_regulation: RDY never rose, no figures"
end
.endc
.end
