* gotphase supply ripple into the bias lines
.include cells/gp_bias.sp
.include cells/gp_replica_bias.sp
.include cells/gp_ring.sp
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp
.include cells/gotphase.sp

* Supply with a unit ac signal
vdd vdd 0 dc {vdd} ac 1

* Reference current with its source impedance
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p

* Enabled, trim code 16
ven enable 0 {vdd}
ren enable en 1k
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

* Guide the operating point
* The ring rests at its balanced point, which the solver finds only from a
* guess near the running bias; without one it falls back to a transient start.
.option gmin=1e-10
.nodeset v(xmacro.xosc.vbt)=1.1 v(xmacro.vbp)=1.0 v(xmacro.xosc.isw)=0.76 v(xmacro.vbl)=0.9 v(xmacro.xosc.vw)=1.1

.control
set num_threads=1

* Check the operating point
op
let vbt_op = v(xmacro.xosc.vbt)
let vbp_op = v(xmacro.vbp)
let vref_op = v(xmacro.xosc.isw)
let vw_op = v(xmacro.xosc.vw)
let vbl_op = v(xmacro.vbl)
let vrep_op = v(xmacro.xosc.vrep)
let rdy_op = v(xmacro.rdy)
print vbt_op vbp_op vref_op vw_op vbl_op vrep_op rdy_op

* Sweep the supply ripple
ac dec 40 100k 10meg
let f = frequency
let vbt_line = mag(v(xmacro.xosc.vbt))
let vbt_gs = mag(v(vdd) - v(xmacro.xosc.vbt))
let vbp_line = mag(v(xmacro.vbp))
let vbp_gs = mag(v(vdd) - v(xmacro.vbp))
let vref_line = mag(v(xmacro.xosc.isw))
let vref_gs = mag(v(vdd) - v(xmacro.xosc.isw))
let vw_line = mag(v(xmacro.xosc.vw))
let vw_gs = mag(v(vdd) - v(xmacro.xosc.vw))
let vbl_line = mag(v(xmacro.vbl))
let vbl_gs = mag(v(vdd) - v(xmacro.vbl))

* Print each transfer at a few frequencies
foreach fpoint 100e3 300e3 1e6 1.3e6 3e6 10e6
  meas ac vbt_line_at find vbt_line at=$fpoint
  meas ac vbt_gs_at find vbt_gs at=$fpoint
  meas ac vbp_line_at find vbp_line at=$fpoint
  meas ac vbp_gs_at find vbp_gs at=$fpoint
  meas ac vref_line_at find vref_line at=$fpoint
  meas ac vref_gs_at find vref_gs at=$fpoint
  meas ac vw_line_at find vw_line at=$fpoint
  meas ac vw_gs_at find vw_gs at=$fpoint
  meas ac vbl_line_at find vbl_line at=$fpoint
  meas ac vbl_gs_at find vbl_gs at=$fpoint
  echo "transfer at $fpoint Hz: vbt $&vbt_line_at gs $&vbt_gs_at, vbp $&vbp_line_at gs $&vbp_gs_at, vref $&vref_line_at gs $&vref_gs_at, vw $&vw_line_at gs $&vw_gs_at, vbl $&vbl_line_at gs $&vbl_gs_at"
end

* Weight VBL by the PH0 period, which averages the ring's frequency over 250 ns
let span = pi * f * 250n
let vbl_period = vbl_line * abs(sin(span) / span)

* Find the worst frequency of each node from 0.3 to 3 MHz
* A PMOS gate line counts by its gate-source ripple, the others by the line.
let band = (f >= 0.3e6) & (f <= 3e6)
foreach node vbt_gs vbp_gs vref_line vw_line vbl_line vbl_period vbt_line vbp_line vref_gs vw_gs vbl_gs
  let inband = $node * band
  let peak = vecmax(inband)
  let index = 0
  let at = 0
  while index < length(f)
    if inband[index] = peak
      let at = real(f[index])
    end
    let index = index + 1
  end
  let mhz = at / 1e6
  echo "{$node}_peak = $&peak"
  echo "{$node}_worst_mhz = $&mhz"
end
.endc
.end
