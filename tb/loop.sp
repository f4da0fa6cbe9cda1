loop: replica-bias loop gain by double injection at codes 0, 16 and 31, and settling after enable at code 16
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

* Set the trim code through the pin resistance
.param code=16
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

* Bias the core
xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbt vbp isw gp_bias
cvbt vbt 0 20f
cvbp vbp 0 20f
cisw isw 0 5f
cenb enb 0 10f

* Enable, high for the ac runs and at the transient's start
* It is high at t = 0 because ngspice's fallback, a transient operating point,
* takes the time-zero value, and a low EN then gave a disabled op at code 31
* at ss_n40C_1v62. The transient disables the macro for 0.48 us and enables it
* again at 0.5 us.
ven enable 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 25n 0 500n 0 505n {vdd})
ren enable en 1k

* Break the replica loop between VREP and VFB
vinj vfb vrep dc 0 ac 0
iinj 0 vrep dc 0 ac 0
xrep vdd 0 vbt vbp isw enb vbl vw rdy vrep vfb gp_replica_bias

* Hang the ring on VBL and RDY
xring vdd 0 vbt vbl vw rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_ring

* Load with converters and wires
xck0 vdd 0 vbp rdy o0p o0n ck0 gp_d2s
xck90 vdd 0 vbp rdy o2p o2n ck90 gp_d2s
xck180 vdd 0 vbp rdy o0n o0p ck180 gp_d2s
xck270 vdd 0 vbp rdy o2n o2p ck270 gp_d2s
cck0 ck0 0 5f
cck90 ck90 0 5f
cck180 ck180 0 5f
cck270 ck270 0 5f
co0p o0p 0 5f
co0n o0n 0 5f
co1p o1p 0 5f
co1n o1n 0 5f
co2p o2p 0 5f
co2n o2n 0 5f
co3p o3p 0 5f
co3n o3n 0 5f
cvbl vbl 0 10f
crdy rdy 0 5f
cvw vw 0 5f

* Guide the operating point
* Without a guess and a gmin floor the solver falls back to a transient start
* at ss_n40C_1v62, in which the bias never comes up and the loop has no gain.
.option gmin=1e-10
.nodeset v(vbt)=0.3 v(vbp)=0.3 v(isw)=0.65 v(vbl)=0.9 v(vrep)=0.65 v(vfb)=0.65 v(vw)=0.95 v(xrep.csr)=0.95 v(xrep.ota)=0.35 v(xrep.mira)=0.82 v(xrep.mirb)=0.82 v(xrep.mirn)=0.3 v(xrep.vbn)=0.72 v(xbias.a)=0.45 v(xbias.b)=1.2 v(xbias.c)=0.8 v(xbias.vgd)=0.73 v(xbias.vgi)=0.5 v(xbias.gn)=0.68

* Copy an OTA tail unit at its bias and drain voltage, because a drawn
* device's own parameters can't be probed after extraction
xotacopy otacopy otagate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
eotacopy otacopy 0 xrep.ota 0 1
eotagate otagate 0 xrep.vbn 0 1

.control
set num_threads=1
save vrep vfb vbl isw vinj#branch
let pm_worst = 1000
let crossings = 0
let swing_error = 0
let ota_tail_margin = 0
let vbl_op = 0

* Run the two injections at each code end and at the centre
* Code 16 goes last, so the enable transient below runs at it.
foreach code 0 31 16
  echo "loop: code $code"
  alterparam code=$code
  reset

  * Check the operating point
  op
  let swing_error = (v(vrep) - v(isw))*1000
  let ota_tail_margin = abs(@m.xotacopy.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xotacopy.msky130_fd_pr__nfet_01v8[vdsat])
  let vbl_op = v(vbl)

  * Inject the series voltage
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1k 1g
  let tv = -v(vrep)/v(vfb)
  set voltage_run = $curplot

  * Inject the shunt current
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1k 1g
  let ti = -(1 + i(vinj))/i(vinj)

  * Combine the two runs
  let tloop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let dc_gain = tdb[0]
  let ugf = -1
  meas ac ugf when tdb=0 fall=1
  if ugf > 0
    meas ac phase_ugf find tph at=ugf
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    let crossings = crossings + 1
    if pm < pm_worst
      let pm_worst = pm
    end
  else
    echo "loop: gain never crosses 0 dB at code $code, no phase margin"
    let pm = -1
    let ugf_mhz = -1
  end

  * Print the code's figures under its own names, code 16 under the plain ones
  if $code = 16
    let swing_error_mv = swing_error
    let ota_tail_margin_v = ota_tail_margin
    let dc_gain_db = dc_gain
    let vbl_v = vbl_op
    print swing_error_mv ota_tail_margin_v dc_gain_db vbl_v
    if ugf > 0
      let pm16_deg = pm
      print pm16_deg ugf_mhz
    end
  else
    let swing_error{$code}_mv = swing_error
    let dc_gain{$code}_db = dc_gain
    let vbl{$code}_v = vbl_op
    print swing_error{$code}_mv dc_gain{$code}_db vbl{$code}_v
    if ugf > 0
      let pm{$code}_deg = pm
      let ugf{$code}_mhz = ugf_mhz
      print pm{$code}_deg ugf{$code}_mhz
    end
  end
end

* Judge the worst margin only when every code crossed 0 dB
if crossings = 3
  let pm_deg = pm_worst
  print pm_deg
else
  echo "loop: a code without a crossing, no worst phase margin"
end

* Step the enable and time VBL into a 5 mV band
echo "loop: enable transient"
tran 0.5n 3.4u
meas tran vbl_final avg v(vbl) from=2.9u to=3.4u
let outside = abs(v(vbl) - vbl_final) gt 0.005
let t_last = vecmax(time*outside)
if t_last > 502.5n
  let settle_us = (t_last - 502.5n)/1e-6
  print settle_us
else
  echo "loop: VBL never leaves its band, no settling time"
end
.endc
.end
