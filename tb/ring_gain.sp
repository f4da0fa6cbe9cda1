ring_gain: gp_ring stage gain at the crossing and free-running frequency, code 31
.include cells/gp_bias.sp
.include cells/gp_ring.sp
.include cells/gp_replica_bias.sp
.include cells/gp_d2s.sp

* Feed the supply
vdd vdd 0 {vdd}

* Feed IREF through its source impedance
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* Set trim code 31
vtrimhi trimhi 0 {vdd}
rtrim4 trimhi trim4 1k
rtrim3 trimhi trim3 1k
rtrim2 trimhi trim2 1k
rtrim1 trimhi trim1 1k
rtrim0 trimhi trim0 1k

* Bias the core
xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbt vbp isw gp_bias
cvbt vbt 0 20f
cvbp vbp 0 20f
cisw isw 0 5f
cenb enb 0 10f

* Enable, and release RDY at 0.3 us in the transient
ven enable 0 {vdd}
ren enable en 1k
vrdy rdy0 0 dc {vdd} pwl(0 0 300n 0 305n {vdd})
rrdy rdy0 rdy 1k

* Build the oscillator core
xrep vdd 0 vbt vbp isw enb vbl vw rdyrep vrep vrep gp_replica_bias
crdy rdyrep 0 5f
cvw vw 0 5f
xring vdd 0 vbt vbl vw rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_ring

* Load with converters and wires
xck0 vdd 0 vbp rdy o0p o0n ck0 gp_d2s
xck90 vdd 0 vbp rdy o2p o2n ck90 gp_d2s
xck180 vdd 0 vbp rdy o0n o0p ck180 gp_d2s
xck270 vdd 0 vbp rdy o2n o2p ck270 gp_d2s
cck0 ck0 0 10f
cck90 ck90 0 10f
cck180 ck180 0 10f
cck270 ck270 0 10f
co0p o0p 0 5f
co0n o0n 0 5f
co1p o1p 0 5f
co1n o1n 0 5f
co2p o2p 0 5f
co2n o2n 0 5f
co3p o3p 0 5f
co3n o3n 0 5f

* Probe O0P with a small current
iprobe 0 o0p dc 0 ac 1n

* Copy tail 1 at its bias and drain voltage, because a drawn tail's own
* device parameters can't be probed after extraction
xtailcopy tailcopy vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
etailcopy tailcopy 0 xring.cs1 0 1

.control
set num_threads=1
save o0p o0n o1p o1n isw

* Take the gain of stage 1 at the balanced point
echo "ring_gain: operating point and ac gain"
op
let vcm = (v(o1p) + v(o1n))/2
echo "crossing common mode $&vcm V"
let tail_margin_v = abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat])
print tail_margin_v
ac dec 5 1k 100k
let gain = mag((v(o1p) - v(o1n))/(v(o0p) - v(o0n)))
let stage_gain = gain[0]
print stage_gain

* Run free and time ten periods on stage 1
echo "ring_gain: transient"
tran 0.25n 2.2u
let d1 = v(o1p) - v(o1n)
let t_a = -1
let t_b = -1
meas tran t_a when d1=0 rise=6
meas tran t_b when d1=0 rise=16
if t_a > 0 and t_b > t_a
  let fring_mhz = 10/(t_b - t_a)/1e6
  print fring_mhz
  meas tran swing_v max v(o1p) from=t_a to=t_b
  let swing_ratio = swing_v/v(isw)[length(time)-1]
  print swing_ratio
else
  echo "ring_gain: fewer than 16 periods, no frequency"
end
.endc
.end
