latch_spacing: output spacing of gp_latch_ring from ideal quadrature clocks
.include cells/gp_latch_ring.sp

* Feed the supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ehalf half 0 vdd 0 0.5

* Quadrature clocks at 8 MHz, 0.5 ns edges behind 2 kOhm, about a converter's output
vck0 ck0_src 0 pulse(0 {vdd} 0 0.5n 0.5n 62n 125n)
vck90 ck90_src 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 62n 125n)
vck180 ck180_src 0 pulse(0 {vdd} 62.5n 0.5n 0.5n 62n 125n)
vck270 ck270_src 0 pulse(0 {vdd} 93.75n 0.5n 0.5n 62n 125n)
rck0 ck0_src ck0 2k
rck90 ck90_src ck90 2k
rck180 ck180_src ck180 2k
rck270 ck270_src ck270 2k

* Release the latch clear, as RDY does once the bias has settled
vrdy rdy_src 0 {vdd}
rrdy rdy_src rdy 1k

* Drawn latch ring
xlatch vdd 0 ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 rdy gp_latch_ring

* Load each output with its phase buffer and the rated 200 fF
xbuf0 vddb 0 q0 ph0 gp_buffer
xbuf1 vddb 0 q1 ph1 gp_buffer
xbuf2 vddb 0 q2 ph2 gp_buffer
xbuf3 vddb 0 q3 ph3 gp_buffer
xbuf4 vddb 0 qb0 ph4 gp_buffer
xbuf5 vddb 0 qb1 ph5 gp_buffer
xbuf6 vddb 0 qb2 ph6 gp_buffer
xbuf7 vddb 0 qb3 ph7 gp_buffer
cl0 ph0 0 200f
cl1 ph1 0 200f
cl2 ph2 0 200f
cl3 ph3 0 200f
cl4 ph4 0 200f
cl5 ph5 0 200f
cl6 ph6 0 200f
cl7 ph7 0 200f

* Start from Q = 1010, no state of the rotation, so the run also shows the recovery
.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0 v(q3)=0 v(qb3)={vdd}

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(qb0) v(qb1) v(qb2) v(qb3) v(half)
echo "latch_spacing: transient to 2.1 us"
tran 0.2n 2.1u
let vmid = v(half)[0]
let valid = 1
let worst = 0
let smin = 1000
let smax = -1000

* Take the first Q0 rise after 1 us as the window start
let tstart = -1
meas tran tstart when v(q0)=$&vmid rise=1 from=1u
if tstart < 0
  let valid = 0
end

* Step through three output cycles, Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 in turn
let cycle = 0
let t0 = tstart
while (cycle < 3) & (valid > 0)
  let tnext = -1
  meas tran tnext when v(q0)=$&vmid rise=1 from=$&t0+1n
  if tnext < 0
    let valid = 0
    break
  end
  let period = tnext - t0
  let tprev = t0
  let k = 1
  while k < 9
    if k < 8
      if k < 4
        set node = q{$&k}
      else
        let j = k - 4
        set node = qb{$&j}
      end
      let tr = -1
      meas tran tr when v($node)=$&vmid rise=1 from=$&t0
      if tr < 0
        let valid = 0
        let tr = tprev
      end
    else
      let tr = tnext
    end
    let spacing = 360*(tr - tprev)/period
    if spacing < smin
      let smin = spacing
    end
    if spacing > smax
      let smax = spacing
    end
    if abs(spacing - 45) > worst
      let worst = abs(spacing - 45)
    end
    let tprev = tr
    let k = k + 1
  end
  let t0 = tnext
  let cycle = cycle + 1
end

* Report figures only from complete measurements
if valid > 0
  let spacing_error_deg = worst
  let spacing_min_deg = smin
  let spacing_max_deg = smax
  let fout_mhz = 1e-6/period
  print spacing_error_deg spacing_min_deg spacing_max_deg fout_mhz
else
  echo "latch_spacing: a measurement failed, no figures"
end
.endc
.end
