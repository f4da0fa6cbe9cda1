* latch_ring: converters, latch ring and phase buffers from ideal quadrature
.include cells/gp_d2s.sp
.include cells/gp_latch_ring.sp
.include cells/gp_buffer.sp

* supplies, one for each group
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vrdy rdy 0 {vdd}
ehalf half 0 vdd 0 0.5

* bias diode in place of gp_bias
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring outputs O0 and O2, 8 MHz, 0 to 0.65 V, O2 lagging by 90 degrees
vo0p o0p_src 0 pulse(0 0.65 0 18n 18n 44.5n 125n)
vo0n o0n_src 0 pulse(0.65 0 0 18n 18n 44.5n 125n)
vo2p o2p_src 0 pulse(0 0.65 31.25n 18n 18n 44.5n 125n)
vo2n o2n_src 0 pulse(0.65 0 31.25n 18n 18n 44.5n 125n)
ro0p o0p_src o0p 10k
ro0n o0n_src o0n 10k
ro2p o2p_src o2p 10k
ro2n o2n_src o2n 10k
co0p o0p 0 5f
co0n o0n 0 5f
co2p o2p 0 5f
co2n o2n 0 5f

* converters
xd2s0 vddc vss vbp rdy o0p o0n ck0 gp_d2s
xd2s90 vddc vss vbp rdy o2p o2n ck90 gp_d2s
xd2s180 vddc vss vbp rdy o0n o0p ck180 gp_d2s
xd2s270 vddc vss vbp rdy o2n o2p ck270 gp_d2s

* latch ring
xlatch vddl vss ck0 ck90 ck180 ck270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 rdy gp_latch_ring

* estimated wire loads
cwck0 ck0 0 10f
cwck90 ck90 0 10f
cwck180 ck180 0 10f
cwck270 ck270 0 10f
cwq0 q0 0 10f
cwq1 q1 0 10f
cwq2 q2 0 10f
cwq3 q3 0 10f
cwqb0 qb0 0 10f
cwqb1 qb1 0 10f
cwqb2 qb2 0 10f
cwqb3 qb3 0 10f

* phase buffers with their rated load
xbuf0 vddb vss q0 ph0 gp_buffer
xbuf1 vddb vss q1 ph1 gp_buffer
xbuf2 vddb vss q2 ph2 gp_buffer
xbuf3 vddb vss q3 ph3 gp_buffer
xbuf4 vddb vss qb0 ph4 gp_buffer
xbuf5 vddb vss qb1 ph5 gp_buffer
xbuf6 vddb vss qb2 ph6 gp_buffer
xbuf7 vddb vss qb3 ph7 gp_buffer
cl0 ph0 0 200f
cl1 ph1 0 200f
cl2 ph2 0 200f
cl3 ph3 0 200f
cl4 ph4 0 200f
cl5 ph5 0 200f
cl6 ph6 0 200f
cl7 ph7 0 200f

* Start from Q = 1010, which is no state of the rotation, so the run also shows the recovery.
.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0 v(q3)=0 v(qb3)={vdd}

.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(half) i(vddc) i(vddl) i(vddb)
* Run 0.1 us past the window, because the search for the last output's next
* rise runs up to 4.0 us at the slow corners
echo "latch_ring: transient to 4.1 us"
tran 0.1n 4.1u
let vmid = v(half)[0]
let valid = 1
let ok = 1

* take the first PH0 rise after 2.7 us as the window start
let tstart = -1
meas tran tstart when v(ph0)=$&vmid rise=1 from=2.7u
if tstart < 0
  let valid = 0
end

* Step through four output cycles. Each search for the next rise starts
* 10 ns after the last one, so it never finds the same crossing again.
let smin = 1000
let smax = -1000
let s01 = 0
let cycle = 0
let t0 = tstart
while (cycle < 4) & (valid > 0)
  let tnext = -1
  let tguard = t0 + 10n
  meas tran tnext when v(ph0)=$&vmid rise=1 from=$&tguard
  if tnext < 0
    let valid = 0
    break
  end
  let period = tnext - t0
  let tprev = t0
  let k = 1
  while k < 9
    if k < 8
      set node = ph{$&k}
      let tr = -1
      meas tran tr when v($node)=$&vmid rise=1 from=$&t0
      if tr < 0
        let valid = 0
        let tr = tprev
      end
      let tafter = tnext
      let tguard = tr + 10n
      meas tran tafter when v($node)=$&vmid rise=1 from=$&tguard
      if tafter < tnext
        let ok = 0
      end
    else
      let tr = tnext
    end
    let spacing = 360*(tr - tprev)/period
    if k eq 1
      let s01 = s01 + spacing/4
    end
    if spacing < smin
      let smin = spacing
    end
    if spacing > smax
      let smax = spacing
    end
    if spacing <= 0
      let ok = 0
    end
    let tprev = tr
    let k = k + 1
  end
  let t0 = tnext
  let cycle = cycle + 1
end
let tend = t0

* check every phase swings rail to rail in the window
if valid > 0
  let k = 0
  while k < 8
    set node = ph{$&k}
    meas tran vtop max v($node) from=$&tstart to=$&tend
    meas tran vbottom min v($node) from=$&tstart to=$&tend
    if (vtop < 1.8*vmid) | (vbottom > 0.2*vmid)
      let ok = 0
    end
    let k = k + 1
  end
end

* edges of PH0 into its load
if valid > 0
  let v10 = 0.2*vmid
  let v90 = 1.8*vmid
  let tedge = tstart + 10n
  let t10 = -1
  let t90 = -1
  let f90 = -1
  let f10 = -1
  meas tran t10 when v(ph0)=$&v10 rise=1 from=$&tedge
  meas tran t90 when v(ph0)=$&v90 rise=1 from=$&tedge
  meas tran f90 when v(ph0)=$&v90 fall=1 from=$&tedge
  meas tran f10 when v(ph0)=$&v10 fall=1 from=$&tedge
  if (t10 < 0) | (t90 < 0) | (f90 < 0) | (f10 < 0)
    let valid = 0
  end
end

* report figures only from complete measurements
if valid > 0
  let spacing_min_deg = smin
  let spacing_max_deg = smax
  let fout_mhz = 4/(tend - tstart)/1e6
  let rotation_ok = ok
  let spacing01_deg = s01
  let rise_ns = 1e9*(t90 - t10)
  let fall_ns = 1e9*(f10 - f90)
  meas tran iconv avg i(vddc) from=$&tstart to=$&tend
  meas tran ilatch avg i(vddl) from=$&tstart to=$&tend
  meas tran ibuffer avg i(vddb) from=$&tstart to=$&tend
  let idd_d2s_ua = -1e6*iconv
  let idd_latch_ua = -1e6*ilatch
  let idd_buffer_ua = -1e6*ibuffer
  let idd_ua = idd_d2s_ua + idd_latch_ua + idd_buffer_ua
  print spacing_min_deg spacing_max_deg spacing01_deg fout_mhz rotation_ok rise_ns fall_ns
  print idd_d2s_ua idd_latch_ua idd_buffer_ua idd_ua
else
  echo "latch_ring: a measurement failed, no figures"
end
.endc
.end
