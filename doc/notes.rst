Design notes
============

These notes keep each design failure met while building the first cut, with
its cause and fix, and each attempt at a limit that was missed. Every figure
is from the schematic. The figures of the design failures come from block runs
of the cell at the corner named, made while it was sized and not kept as
benches, unless the note names a bench. The figures of the attempts name
their runs.

Design failures
---------------

Ring and replica bias
~~~~~~~~~~~~~~~~~~~~~

Start clamp on O0P alone
   A clamp on O0P alone left a loop through O0N that kept oscillating at
   6.8 MHz before RDY, at low gain. O0P and O2P are now both clamped, which
   holds stage 3 fully switched, so the ring rests until RDY.

Load diode at ss_125C_1v62
   VREF follows the resistor corner, to about 0.73 V at ss and 0.57 V at ff.
   A standard-Vt NMOS diode sized so that VBL sits near VSW at typical carried
   more than ITAIL at ss_125C_1v62, and the loop lost control. A small diode
   gave only 0.23 V of swing. The diode is now an lvt NMOS (w=2 l=5.5), whose
   current at VSW varies about 4 times over the corners instead of about 40.

Frequency spread over corners
   With equal diode and VBL devices, ff_n40C_1v98 ran 1.65 times faster than
   typical at code 0, because the weak diode made the load a current source
   and k fell. The VBL device was made long (W/L 0.08), which cuts the spread
   to 1.32. VBL therefore sits near 1.1 V.

OTA output range
   Driving VBL near 1.1 V directly put the OTA output device in triode (loop
   gain 7 dB, 17 mV error). An lvt PMOS source follower now lifts VBL above
   the OTA output.

Phase margin with the follower
   The follower's pole and the ring's load gates left 17 to 47 degrees of
   margin. The dominant capacitor (1 pF MIM) now has a 47 kOhm res_high_po in
   series, which gives 68 degrees or more at every corner (loop bench).

Bias settling at ss_125C_1v62
   With one 1 uA follower unit, VBL rose at about 1 V/us and settled in
   2.1 us at ss_125C_1v62. A second unit brought it to 1.56 us.

RDY detector
   A comparator of the VBL device current against ITAIL tripped at a
   different point at each corner and code, and VREP alone can't serve
   because at hot corners it sits near VREF even with VBL at 0 V. RDY now
   senses the OTA mirror current, gated by a standard-Vt NMOS on VBL.

Loop bench final value
   About 2.7 mV of ring ripple on VBL made a one-point final value fail the
   5 mV band. The bench averages VBL over 0.5 us for its final value.

Native load alone did not lower the drift
   With the first cut's pair and bias, a native symmetric load (w=1 l=8 in
   series with l=2) drifted 16 to 18% from -40 to 125 C at code 16, no
   better than the first cut's lvt load (10 to 28%). The load study showed
   that the drift came from elsewhere. The pair wells, tied to the tails,
   put the off device into accumulation at hot, so the node capacitance rose
   with temperature. With the wells on VDD the drift at tt fell from 19.8%
   to 12.1% (w=10 pair, no converters).

Larger ring pairs raised the drift
   The pairs grew to w=16 l=1.7 (2.5 times the area) for matching, and the
   drift at tt came to about 12% with the converters attached. The CTAT
   share was then tuned against frequency, not VREF: five CTAT units and 31
   IREF units (a share of about 38%) make VREF fall from 0.674 to 0.585 V
   between -40 and 125 C at tt, which offsets the node capacitance that
   rises with temperature.

Regulation lost at hot with the tilted VREF
   The PMOS OTA's output ceiling and the follower's shift both shrink at
   hot, and VREP sat 47 mV above VREF at 125 C (tt). The OTA now has a
   native NMOS pair (w=4 l=5) and an lvt PMOS mirror that drives VBL
   directly, with no follower.

OTA mirror in triode at ss_125C_1v62
   At w=2 l=4 the output device needed 0.34 V, and the loop's DC gain fell
   to 16 dB with a 6.4 mV swing error. At w=8 l=4 the gain is 28.7 dB and
   the error 1.7 mV.

RDY gating with the new OTA
   An lvt or standard-Vt device on VBL in series with the RDY copy device
   never let RDY rise at -40 C, because its source sat at the OTA tail
   (about 0.3 V). A native device there conducted at VBL = 0 and raised RDY
   0.14 us after enable at ff and 125 C. VBL is now sensed from VSS (an lvt
   device against a quarter VBP unit, then an inverter), which closes a
   standard switch in series with the copy device.

Loop bench operating point
   At ss_n40C_1v62 the operating point failed under sign-off and ngspice
   fell back to a transient start in which the bias never came up, so no
   crossing was found. A .nodeset on the bias and replica nodes with gmin
   at 1e-10 fixes it, and moves the swing error by 0.004 mV.

VBL at the top of the OTA range at ss_125C_1v62
   With the 8+2 native stack, code 31 left VREP 55 mV above VREF at
   ss_125C_1v62. A 7+2 stack gives 13 mV there.

Supply sensitivity with the wells on VDD
   With the pair wells on VDD the frequency change from 1.62 to 1.98 V rose
   from 0.04 to 0.13% (first cut, wells on the tails) to 2.5 to 2.9% on the
   schematic and 4.4 to 4.5% on the drawn core. A study on the extracted
   netlist of the drawn core at tt and code 15 (gp_oscillator with its four
   converters, the device bodies rewired in a copy, a study deck that was
   not kept) separated the terms:
   4.55% as drawn, 5.01% without the converters, and 0.87% with the wells on
   a fixed 1.8 V source. The rest is the tail current, which rose 1.1% over
   the range (channel-length modulation of the uncascoded tails), less
   0.3% from VREF. The term is the gate-to-well capacitance of the pair,
   which falls as the wells rise with VDD. The wells now sit on VW, which a
   standard-Vt follower in gp_replica_bias holds about 0.2 V above the tail
   nodes, and the bench wellstudy prints the change with the wells on VW and
   on VDD.

Pair wells on the replica's tail node
   The first VW was the replica's tail node itself, which keeps the wells at
   the tails' DC level. The ring ran 9% faster than a study with the bodies
   rewired had predicted, and the frequency fell 6.1 to 6.7% from -40 to
   125 C (drift bench, tt and ss, extracted core). The tail ripple of about
   0.1 V forward biased each source junction at its peaks, and where the
   replica's input device runs in triode (ff at 125 C, VREP 60 mV under its
   source) the wells' 0.45 pF sat on VREP: VBL was still moving 3.8 mV
   after 2.3 us at ff and 125 C, the loop margin fell to 61.6 degrees at
   tt, and the bias settled in 1.92 us at ss_125C_1v62 (limit 2 us). A
   370 kOhm resistor between the tail node and the wells kept the
   capacitance out of the loop (margin 62.2 to 82.1 degrees), but VBL still
   drifted about 20 mV between 1.8 and 3.2 us at ss_125C_1v62, so the
   phases bench found no settling time. The standard-Vt follower on its own
   1 uA unit now sets the wells 0.22 to 0.38 V above the tails' DC level at
   tt, ss and ff from -40 to 125 C (operating points of the follower and of
   a pair device at the ring's current, schematic devices), more than the
   tail ripple of about 0.1 V, with no DC path into the replica.

Loop margin with the higher swing
   With RSW at 322 um (VREF about 0.76 V at tt, against 0.65 V at 272 um)
   the replica loop kept only 57.6 degrees at tt and 59.5 degrees at
   ff_n40C_1v98, and 54.7 degrees at tt with high resistors and low
   capacitors (loop bench, extracted core). A 0.65 pF MIM capacitor gave
   62.1, 63.7 and 59.0 degrees. At 0.8 pF the loop keeps 66.7 degrees at tt,
   67.9 at ff_n40C_1v98, 79.7 at ss_125C_1v62 and 82.9 at ss_n40C_1v62, and
   63.4 at the crossed corner, while the bias still settles in 1.22 us at
   ss_125C_1v62 (``signoff sim signoff/crossed/gotphase_crossed.toml loop
   --corner ... --samples 0`` and the phases bench, extracted core).

Device probes lost after extraction
   The gain and loop benches read the tail margins from device parameters
   (@m...[vdsat]), which the extracted netlist renumbers. Each bench now
   holds a copy of the device at the same gate and drain voltages, and reads
   the copy.

Bias
~~~~

Slow bias lines
   One gate line carried about 16 pF fed by 1 uA, so ISW and ITAIL never came
   up within 2 us. Smaller units, a separate ISW line, and latched slew
   assists released by a detector copy fixed it (ISW settles in 0.27 to
   0.30 us at every corner).

Width-bin ratio errors
   A w=41.5 PMOS beside w=1 units gave a quarter of the expected current,
   with a temperature-dependent ratio, because the model changes bins with
   width. Every ratio is now built from identical unit instances.

CTAT cell falling back to zero
   A strong start-up kick overshot the cell, and the EN edge coupled the kick
   control node up to 0.67 V through the kick device's gate. A weak kick
   (l=4), with the gated device placed at VDD, starts the cell at every
   corner.

CTAT temperature coefficient
   The first CTAT device, at W/L 0.5, gave only -1.4e-3/K. A weak-inversion
   device gives about -3.2e-3/K, and the resistor and share were tuned for a
   flat VREF (within 0.14% at typical from -40 to 125 C).

CTAT output mirror in triode
   At ss_n40C_1v62 the CTAT output mirror had 0.13 V across it against a
   saturation voltage of 0.17 V. A wide, short cascode (w=16 l=0.15) fixed
   it.

Trim step with mismatch
   Units of w=1 l=2 had a mismatch sigma of 6.4%, and steps reached 2.94%.
   Narrow, long lvt units (w=0.5 l=8) brought the worst step in nine
   fixed-seed samples to 2.47%.

Bit switches
   With lvt units the gate line sits at 1.1 to 1.4 V, which an NMOS pass gate
   can't pass. The bits are switched at the unit sources by PMOS switches.

Converters
~~~~~~~~~~

Converter tail headroom
   With the pair's bulk on VDD, the tail had only 0.36 V at the crossing at
   ss_n40C_1v62, because of body effect. The pair now sits in its own n-well
   tied to the tail, which gives 0.43 V.

Converter disable
   A plain pull-down on CK fought the inverter while disabled. The output
   stage is a NOR with the hold signal, so no static current flows.

Free-running latch ring at enable
   The clocks were held only while EN was low, and the latch ring had no
   defined state, so at enable every CK went high at once and the latch ring
   ran free at about 275 MHz (776 stray edges at tt). The four clocks are
   now held low until RDY by a local inverter in each converter, and each
   latch pulls its Q low while RDY is low, through a minimum NMOS matched by
   one held off on QB. That state is the rotation state just before CK0
   rises, with PH0 to PH3 at VSS and PH4 to PH7 at VDD. The first edge after
   RDY is PH0 rising, at 0.898 us at tt and 1.150 us at ss_125C_1v62
   (phases bench, schematic, read from t = 0).

Converter polarity swapped (spacing trial C1)
   With the pair output driving the first inverter through the mirror's
   turn-off, the timing edge waited for the 50 fF diode node to discharge
   through 57 kOhm. The delay rose to 8.2 ns at 25 uA for the four
   converters. Reverted.

High-threshold first inverter (spacing trials A and B)
   An inverter threshold outside the pair's saturated range gave systematic
   offsets of -86 mV at ff_n40C_1v98 and 73 mV at ss_125C_1v62. The
   threshold must sit near the mirror diode's voltage.

Standard-Vt converter pair (trial T1)
   With the mirror degenerated, a standard-Vt pair kept only 0.083 V across
   the tail at ss_n40C_1v62 and lost about 30% of its current. The lvt pair
   stays.

Converter current loads the ring
   Raising the converter tail from 3 to 5 uA (trial D6) lowered the
   oscillator 4.3% at tt, because the pair's input capacitance follows its
   current density, and raised the macro's supply current to about 109 uA
   on the drawn core. D6 was reverted.

Slow CK edge from the output NOR
   The first-cut converter drove CK from a NOR whose pull-up (w=0.42 l=1 in
   series with the enable device) was made weak to set the threshold. CK
   then took about 13 ns to swing, and reached VDD/2 about 12 ns after the
   input crossing, although the pair node had crossed the NOR threshold
   3.5 ns after it (a copy of d2s_spacing that saves the pair node, tt,
   schematic). Every device behind the pair turned into timing error
   across that edge. The threshold is now set by a small NOR on the pair
   node, followed by two inverters that drive CK with a 0.84 ns rising and
   a 0.25 ns falling edge (a copy of the phases bench that saves the clocks,
   tt, extracted core).

Pair node floating while disabled
   With a plain sense inverter on the pair node, the node floated while EN
   was low and the inverter drew 0.33 uA for each converter (d2s_levels,
   idd_off_ua at tt). The trial moved the hold into the sense stage.

Pair node pulled up while disabled
   A PMOS that held the pair node at VDD until RDY forward-biased the
   drain of the input device into its own n-well, which sits on the tail,
   and current flowed on through the other input device and the mirror. The
   macro drew 171 uA with EN low and 212 uA between EN and RDY, against
   0.01 and 59 uA (the same copy of the phases bench read from t = 0, tt,
   extracted core).
   The rows of the phases bench did not see it, because they judge the
   settled cycles. A pull-down on the pair node would instead have pulsed
   CK0 and CK90 at RDY, because their pair nodes must rise after it. The
   trial kept the hold in the sense NOR, as the first cut does.

Layout
~~~~~~

Adjacent stage tracks broke the quadrature
   With the stage common-source nets cs0 to cs3 on unshielded neighbouring
   tracks (cs1 to cs2 about 44 fF), the extracted ring gave a quadrature
   error of 1.10 degrees at tt against 0.0014 degree on the schematic. Every
   per-stage net now runs in its own shielded band, which gives 0.0105
   degree (ring_quadrature, gp_ring configuration).

Sides of a stage drawn differently
   With the p and n devices of a stage sharing rows, the gate-to-drain
   coupling came to 7.05 fF on one side and 5.05 fF on the other. Each side
   now has its own sub-unit, drawn alike.

Track position changed the load
   Risers to higher tracks were longer, which spread the ring nets from 129
   to 161 fF. Every ring riser now runs to the top of its band, so every
   ring net crosses the same tracks.

Well and oxide spacing
   Wells of one net placed 0.4 um apart failed nwell.2a, and native rows
   next to another unit's n-well failed the 0.825 um spacing of thick-oxide
   diffusion to a thin-oxide well. Units are spaced for both.

Via and contact enclosures
   A via2 at the start of a riser needs 0.085 um of met2 on two adjacent
   sides (via2.5), and a gate contact 0.215 um from p diffusion failed
   licon.9 with psdm.5a. Both are drawn with the margins now.

Resistor length in LVS
   LVS compares resistor lengths within 1%, and every extra head adds to
   the length, so each resistor is cut into few segments, each shortened by
   at most 0.9%.

Enable and ready lines beside VREP
   In the replica, RDY coupled 13.6 fF into VREP and ENB 20 fF into VBL.
   The analog nets are now shielded from them.

Native devices without thick oxide
   Native devices placed in a row led by a thin-oxide device, and the
   native OTA pair of the replica, were drawn without hvi, so LVS found
   nfet_01v8_lvt where the schematic has nfet_05v0_nvt. The oxide is now
   drawn over any row that holds a thick-oxide device, and such devices
   never share a row with thin-oxide ones.

Ring frequency on the drawn core
   Each extracted ring net carries about 100 fF of shielded track and
   risers, against the 20 fF that the schematic had planned, and the first
   extracted macro ran at 2.85 MHz at code 16 (tt), out of the trim range.
   The explicit MOS capacitor on each ring output was taken out, because the
   track now does its work with a capacitance that does not move with
   temperature or bias. A small MOS capacitor (w=1 l=1.5) added back for the
   centre cost 20 fF of extra track as well and slowed the ring 12%, so the
   centre is set by RSW instead (l=275 to 287 um, VREF 0.67 V at tt).

Sign-off benches
~~~~~~~~~~~~~~~~

Control vectors lost between runs
   In the trim search, a vector first made after a transient lived in that
   run's plot and vanished at the next run, so the search lost its best code.
   Every vector of the search is now made before the first run, in the
   constant plot.

Trim range at the fast corner
   With the ring capacitor at w=4 l=1.43, ff_n40C_1v98 trimmed to code 0 at
   4.18 MHz, 4.5% high (trim bench), because the ring's frequency follows
   ITAIL less than proportionally at the fast end (f(0)/f(16) is 0.765 there
   against 44/60). A sweep of the capacitor length at code 16 (tt) and code 0
   (ff) showed 0.27% of frequency for 1% of length, so the length went to
   1.75 um. The trim bench then found code 19 (3.974 MHz) at tt, code 23
   (3.971 MHz) at ss_n40C_1v62, code 26 (3.991 MHz) at ss_125C_1v62 and
   code 1 (4.006 MHz) at ff_n40C_1v98.

Trim points taken before the bias settled
   At ss_125C_1v62 the replica loop settles in about 1.5 us, and VBL still
   moved 21 mV between the trim search's two windows at 1.2 to 1.5 us and
   1.9 to 2.2 us, so the search refused the point. The windows now end at
   2.3 and 3.0 us.

Drift bench at one temperature
   The drift bench changed the temperature with ``option temp`` in the same
   session, which ngspice does not apply after ``reset``, so every
   temperature point repeated the reference and temp_change_pct read 0. Each
   temperature now runs in its own session with the header's ``.temp``
   changed, and a point equal to the reference fails.

Rotation check too loose
   The planted fault (CK90's converter with its inputs swapped) bunched PH0
   to PH5 within 1.2 degrees of each other at 7.6 MHz, and rotation_ok still
   read 1, because the phases rose once each and in order. The measurement
   now also requires each phase to rise in its own eighth of the period, and
   a synthetic case with 2-degree spacings covers it.

Outputs before the first valid cycle
   The phases bench's own waveforms of the first cut at tt show every PH
   output toggling at about 275 MHz for about 180 ns after enable, because
   all four converters put CK high while the ring's nodes sit at VSS. The
   measurement did not see it, because it judged only the last four cycles.
   It now prints stray_edges, the number of PH edges that bound a pulse
   shorter than a quarter period from enable on, and a project row holds it
   at 0 at every corner. The first cut gives 776 at tt (``signoff sim
   signoff/gotphase.toml phases --corner tt_027C_1v80 --samples 0``,
   schematic). The synthetic case glitch_start covers the count.

Swing check masked by the previous pulse
   The measurement checked each phase's swing over a whole PH0 cycle, which
   also holds the end of the previous full pulse of PH4 to PH7, so a pulse
   that crossed VDD/2 but never reached the rail passed. Every pulse that
   starts in a measured cycle is now judged up to its next edge, and the
   synthetic case weak_pulse (PH5 reaching 1.2 V in the last cycle) fails
   rotation_ok, where the old check passed it.

d2s_levels duty cycle on a fast edge
   With the converter of entry 13, the d2s_levels bench printed
   ck_duty_pct as -7.19e5 at tt, because its measure of the next rising
   edge starts at the first rising edge and found that same edge again.
   No row holds the duty cycle. The measure now starts from the falling
   edge.

Attempts at missed limits
-------------------------

Temperature drift (temp_drift, limit 6%)
   The first cut gave 12.5% at tt (code 19), 3.9% at ss (code 25) and 28.1%
   at ff (code 12) with the drift bench on the schematic, because the ring
   nodes did not settle to VREF within a stage delay (design review R1).
   The load study (``make loadstudy``, gp_oscillator with and without its
   converters, code 16, 1.8 V, schematic with 20 fF planned on each ring
   output) compared the loads on the final pair, OTA and CTAT share:

   ==================  ==========  =====  ======  =====
   Load                Converters  tt     ss      ff
   ==================  ==========  =====  ======  =====
   first cut (lvt)     on          6.47%  10.74%  2.29%
   first cut (lvt)     off         5.48%  8.18%   2.82%
   native 8+2          on          2.09%  1.40%   2.27%
   native 8+2          off         2.64%  1.97%   2.04%
   native 16+2, shunt  on          5.75%  4.18%   7.57%
   native 16+2, shunt  off         6.29%  5.26%   7.46%
   ==================  ==========  =====  ======  =====

   The attempts, each on the drift bench or a study run at tt and code 16:

   1. Native 8+2 stack alone, first-cut pair and bias: 16.2, 15.8 and 18.3%
      (load study, first version).
   2. Plus the pair at w=16 l=1.7 in wells on VDD: 14.6% at tt.
   3. Plus a CTAT share of 38%: 8.9% at tt, with the 125 C point out of
      regulation (VREP 47 mV above VREF).
   4. Plus the native-input OTA: 2.09, 1.83 and 1.26% on the drift bench.
   5. Stack 7+2, adopted: 1.56% at tt (code 15), 1.53% at ss_125C_1v62
      (code 20) and 0.34% at ff_n40C_1v98 (code 10) on the drift bench, on
      the schematic with 20 fF planned on each ring output and a w=4 l=2
      MOS capacitor.
   6. Drawn core, the MOS capacitor replaced by the track and RSW at
      l=320 um: 5.43% at tt (code 15), 4.70% at ss_125C_1v62 (code 20) and
      4.77% at ff_n40C_1v98 (code 11) (``signoff run``, extracted core).
      The row is met, but not the plan's 3% target, because the CTAT tilt
      was tuned against a node capacitance that held a MOS capacitor.

   The attempts below move the pair wells off VDD to meet supply_drift
   (next section), and tune the CTAT share again on the drawn core. Each is
   ``signoff sim signoff/gotphase.toml drift --corner
   tt_027C_1v80,ss_125C_1v62,ff_n40C_1v98 --samples 0`` on the extracted
   core, giving tt, ss and ff in that order, with the converter pair wells
   still on the converter tails.

   7. Wells on the replica's tail node, six CTAT units and 28 IREF units (a
      share of about 44%), RSW l=272 um: 6.12% (code 13) and 6.66% (code
      17), and the ff run failed because VBL had not settled at 125 C (see
      the design failure above).
   8. Wells on the standard-Vt follower, the same share and RSW: 8.45%
      (code 9), 8.21% (code 13) and 6.79% (code 5). The frequency fell with
      temperature at every corner.
   9. Seven CTAT units and 24 IREF units (about 52%), RSW l=306 um: 2.73%
      (code 14), 3.26% (code 19) and 1.69% (code 10).
   10. Eight CTAT units and 21 IREF units (about 59%), RSW l=302 um: 1.45%
       (code 14), 2.14% (code 19) and 1.69% (code 10), inside the plan's 3%
       target at each process corner.
   11. The same share with the converter pair wells moved to VDD for the
       fast, hot corners (Crossed corners below) and RSW l=318 um to
       centre the trim again: 3.17% (code 15), 3.31% (code 20) and 5.32%
       (code 10). The lighter converter input left the frequency rising
       with temperature.
   12. Seven CTAT units and 24 IREF units (about 52%), RSW l=322 um: 1.60%
       (code 15), 2.44% (code 20) and 1.86% (code 10). This is the design
       as built, inside the plan's 3% target at each process corner.

Supply drift (supply_drift, limit 4%)
   The first cut met the row with 0.04 to 0.13%. The drawn core with the
   pair wells on VDD missed it. The attempts, each on the drift bench:

   1. Pair wells on VDD, schematic with 20 fF planned on each ring output
      and a w=4 l=2 MOS capacitor: 2.72% at tt, 2.55% at ss_125C_1v62 and
      2.92% at ff_n40C_1v98 (met on the schematic).
   2. Drawn core, no MOS capacitor, RSW l=320 um (VREF 0.75 V at tt):
      4.44, 4.38 and 4.49% (``signoff run``, extracted core).
   3. The same with RSW l=287 um (VREF 0.67 V): 4.27, 4.22 and 4.33%
      (``signoff sim ... drift``, extracted core), with the fast corner
      trimming to code 4, so RSW stays at 320 um.
   4. The terms separated by a study (design failure "Supply sensitivity
      with the wells on VDD"): the wells' gate-to-well capacitance made 3.7
      of the 4.55%. With the wells on the tail level it fell to 0.80 and
      0.79% at tt and ss (attempt 7 of the temperature drift), and with the
      wells on the standard-Vt follower to 0.82, 0.81 and 0.88% (attempt 10,
      ``signoff sim ... drift``, extracted core). What is left is the tail
      current's own rise with VDD.
   5. The design as built (attempt 12 of the temperature drift), with the
      converter pair wells on VDD: 1.40, 1.35 and 1.53%. The converter
      inputs on O0 and O2 now carry the same gate-to-well term as the ring
      pair once did, at a smaller share of the node. The study bench
      wellstudy (``signoff sim signoff/gotphase.toml wellstudy --corner
      tt_027C_1v80 --samples 0``, code 16, extracted core, with attempt 10's
      share and RSW l=302 um) gave 1.39% with the ring wells on VW and 5.00%
      with them on VDD.

Spacing mismatch (spacing_sigma, limit 0.8 degree, stretch 0.4 degree)
   The whole sign-off run meets the binding row with 0.778 degree over 30
   fixed-seed samples at tt, which leaves little margin and misses the
   stretch row. The work below looked for the dominant term.

   A first look: seven fixed-seed samples of the phases bench at tt gave a
   sample sigma of 0.96 degree for the PH0 to PH1 spacing (signoff sim,
   samples 1 to 7). Whole-macro runs with the clocks probed showed that the
   PH0 to PH1 spacing equals the CK0 to CK90 spacing within 0.05 degree, so
   the latch ring and buffers add little. A DC test of one converter gave an
   input offset sigma of 6.8 mV over eight seeds, 5.6 mV of it from the
   NMOS mirror.

   The three sizings below were each run on the oscillator with its four
   converters, nine seeds at tt and code 16, giving the CK0 to CK90 spacing
   sigma (baseline 0.59 degree on the same seeds):

   1. Converter mirror w=2 l=4 (offset sigma 5.0 mV): 0.64 degree.
   2. Converter mirror w=2 l=8 (offset sigma 4.3 mV): 0.76 degree, with the
      converter delay doubled to about 10 ns.
   3. Converter mirror w=2 l=4 and pair w=8 l=3 (offset sigma 4.2 mV):
      0.65 degree.

   None reduced the spread, so the converter's DC offset alone is not the
   main term, and the cells keep their first sizes.

   A breakdown run then kept mismatch in one group of devices at a time
   (model copies with the mismatch term zeroed, the oscillator with its four
   converters, seeds 1 to 8 at tt, code 16). The CK0 to CK90 spacing sigma
   came to 0.42 degree from the converter pairs, 0.40 from the converter
   mirrors, 0.19 from the converter inverters, 0.36 from the ring pairs and
   0.15 from the rest of the ring, 0.63 in all. The converter sizings above
   loaded O0 and O2 more, which is the likely reason they did not help.

   4. Converter pair on standard-Vt PMOS (w=6 l=2), mirror degenerated by
      150 kOhm res_high_po in each source, inverter twice as wide: 0.52
      degree on 16 seeds against 0.77 for the first sizing, with the
      frequency 2.7% lower. It was not adopted, because the standard-Vt
      pair is what left the converter tail without headroom at
      ss_n40C_1v62 in the first place, and that corner was not run.

   The ring pairs alone leave about 0.36 degree, so the stretch row (0.4
   degree) also needs a larger ring pair.

   Second revision. The ring pairs grew to w=16 l=1.7. On ten seeds at tt
   (gp_oscillator with its converters, O0 to O2 crossing in output degrees,
   schematic) the ring's share fell from 0.418 to 0.327 degree, less than
   the pair area alone predicts, because the native load's mismatch now
   takes part. The converter was studied on two new benches, d2s_spacing
   (the four converters and the latch ring from 7.6 MHz sine inputs shaped
   as the ring's, 0.5 V, 24 mV/ns) and ck_spacing (gp_oscillator with its
   converters and the latch ring), with ``signoff sim ... --samples N`` at
   tt:

   ===  ==================================================  ===========  =======
   No.  Converter                                           d2s_spacing  current
   ===  ==================================================  ===========  =======
   5    first cut (lvt pair w=6 l=2, mirror w=2 l=2)        0.578        12.8 uA
   6    polarity swapped, 5 uA (C1)                         0.521 (a)    25 uA
   7    lvt mirror w=2 l=0.5 with 71 kOhm, 4 uA (D1)        0.723
   8    resistor-loaded preamplifier, then comparator (S1)  0.571
   9    5 uA, lvt mirror w=2 l=2 with 62 kOhm (D5)          0.428        27.5 uA
   10   D5 with a weaker first inverter, 52 kOhm (D6)       0.447        21.7 uA
   11   D6 at 3 uA, 52 or 85 kOhm (T3, T4)                  0.562/0.589
   ===  ==================================================  ===========  =======

   (a) on ck_spacing, 12 seeds. The sigma is in output degrees over 30 seeds
   unless noted, and the current is that of the four converters.

   The converter-only gains did not carry into the ring. On the same 16
   seeds of ck_spacing the first cut gave 0.747 degree and D6 0.840, because
   the converter's mismatch acts through its load on the ring as well as
   through its offset. The lvt pair's own offset (about 4.4 mV for 12 um2)
   over the ring's 21 mV/ns at the crossing is about 0.41 degree by itself,
   a floor for any lvt pair no larger than today's. A breakdown of the
   converter alone (d2s_spacing, 16 seeds, mismatch in one group at a time)
   gave 0.346 degree from the pair and 0.28 from the mirror for the first
   cut, and 0.348 and 0.168 for D6. The converter keeps its first-cut
   sizes. A smaller pair offset at the same input capacitance, or a
   converter whose mismatch does not move the ring's load, is still needed
   for the 0.5 degree target and the stretch row.

   Third revision, converter output stage. The converter's share was split from the ring's with a copy
   of the ck_spacing bench that also times the O0 and O2 crossings, so that the
   CK0 to CK90 spacing is the O0 to O2 spacing (ring part) plus the difference
   of the two converter delays (converter part). On seeds 1 to 15 at tt
   (``signoff sim ... --corner tt_027C_1v80 --samples 15 -j 3``, extracted
   core), the first cut gave 0.699 degree, with 0.245 from the ring part and
   0.715 from the converter part. Each converter's delay from its crossing to
   CK was 12.2 ns with a sigma of 0.29 ns, against the 0.21 ns that the pair's
   offset alone explains at the ring's slope.

   The kit's mismatch models vary only the threshold, with matching constants
   of 10.89 mV um for lvt PMOS, 5.86 mV um for standard PMOS, 5.46 mV um for lvt
   NMOS and 3.36 mV um for NMOS (the kit's global model parameters, section
   "Matching constants"). The lvt pair of 12 um2 has an offset sigma of 4.4 mV,
   which is the floor for any lvt pair of that area.

   =====  ================================================  ===========  ===========  ========  ========
   No.    Converter                                         d2s_spacing  ck_spacing   CK delay  current
   =====  ================================================  ===========  ===========  ========  ========
   12     first cut                                         0.605        0.699        12.2 ns   16.0 uA
   13     sense inverter, then a strong NOR on CK           0.300        0.501        5.7 ns    16.7 uA
   14     13 with an lvt mirror and 97.5 kOhm in each       0.443                     8.6 ns    16.8 uA
          source (res_high_po w=1 l=300)
   15     13 with the pair at w=12 l=3 (36 um2)             0.253        (b)          7.1 ns    16.9 uA
   16     13 with the pair at w=9 l=2 (18 um2)                           (c)          5.8 ns
   17     13 with the mirror at w=3 l=3 and the sense       0.464                     6.4 ns    16.9 uA
          inverter twice as wide
   18     sense NOR, then two inverters                     0.376                     5.6 ns    16.7 uA
   =====  ================================================  ===========  ===========  ========  ========

   Every figure is a sigma in output degrees over seeds 1 to 15 at tt, with
   ``signoff sim`` on the bench named and ``--samples 15``. d2s_spacing runs the
   converters on their own (schematic), ck_spacing on gp_oscillator with the
   extracted core. The CK delay is from the O0 crossing to CK0 at VDD/2 (on
   ck_spacing where it was run, else on d2s_spacing), and the current is that of
   the four converters.

   (b) not run with mismatch. At nominal the CK frequency fell from 8.070 to
   6.332 MHz (ck_spacing, ``--samples 0``), so the ring would leave the trim
   window.

   (c) not run with mismatch. At nominal the CK frequency fell to 7.554 MHz
   (6.4% lower), which would push ss_125C_1v62 (code 25 on the extracted core)
   past code 28.

   With entry 13 the ring part stayed at 0.244 degree, within 0.017 degree of
   the first cut on every seed, and the converter part fell to 0.424 degree. A
   faster output stage therefore acts on the converter's own timing and does
   not move the ring's load. A larger pair (15 and 16) loads the ring too much,
   and a slower mirror (14 and 17) adds delay mismatch through its pole. Entry
   18 replaced 13 because 13 could not hold the pair node while disabled (see
   the design failures above). It keeps the first cut's threshold of about
   0.6 V and the same CK delay on d2s_levels (3.0 ns at tt). Its d2s_spacing
   figure is higher than 13's, by about 1.3 times the standard error of a sigma
   taken over 15 seeds, and its ck_spacing was not run.

   Entry 18 gave 0.739 degree on the 30 fixed seeds of the spacing_sigma row
   (``signoff sim signoff/gotphase.toml phases --corner tt_027C_1v80
   --samples 30 -j 3``, extracted core), against 0.738 degree for the first cut
   in the last whole sign-off run, so the row's figure did not move. Seeds 1 to
   15 give 0.575 degree and seeds 16 to 30 give 0.850 degree, with seed 25 at
   43.15 degrees and seed 19 at 43.83 degrees. On seeds 1 to 15 the PH0 to PH1
   spacing follows the CK0 to CK90 spacing of entry 13 with a correlation of
   0.85. The first cut's per-seed phases figures and the ck_spacing split on
   seeds 16 to 30 have not been run, so it is not known yet whether the ring or
   the converter sets the spread there. Entry 18 was not adopted, because it
   did not move the row's figure and its sharp edges lengthen every run of the
   macro, so the converter keeps its first-cut output stage.

   With the design as built (ring pair wells on VW, converter pair wells on
   VDD, CTAT share about 52%, RSW l=322 um) the same 30 seeds give 0.642
   degree (``signoff sim signoff/gotphase.toml phases --corner tt_027C_1v80
   --samples 30``, extracted core). No breakdown was run to say which of
   the changes moved it. The stretch row (0.4 degree) stays missed.

   At nominal tt and code 16 the phases bench gives 4.0327 MHz, 101.06 uA and a
   start-up of 1.32 us with entry 18, against 4.0318 MHz, 103.24 uA and 1.33 us
   for the first cut on the same drawn core (``--samples 0``). The strong CK
   edges draw less crowbar current in the latch ring than the slow ones did. At
   ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98 the eight outputs run in
   rotation with no stray edge, the spacings lie from 44.92 to 45.09 degrees,
   the output frequency is 3.772, 3.564 and 4.544 MHz and the start-up at most
   1.60 us (phases, ``--samples 0``, extracted core). The converter levels hold
   at every corner, with the pair node reaching at least 1.147 V
   (d2s_levels), and the macro draws at most 0.144 uA with EN low
   (enable_low). A ck_spacing run takes about 2.4 min against 1.3 min with
   the first cut, because the sharp CK edges shorten the time step.

   The pair's offset remains the largest term. A standard-Vt or NMOS input
   would halve it at the same capacitance, but the standard-Vt pair ran out of
   tail headroom at ss_n40C_1v62 (trial T1), and an NMOS pair needs inputs
   above its threshold.

Model
-----

The model bench (``python3 -m gotphase.model``) builds the oscillator's
frequency from block runs at the corner and compares it with gp_oscillator
and its converters at code 16, run as the trim search runs a point:

* the bias bench (tb/bias.sp on sign-off's netlist) gives ITAIL at every code,
  from a ring tail copy with its drain at 1.0 V;
* gp_replica_bias and gp_ring with their four converters run with the tails
  set by a bench diode of the VBT device's size, at the currents of three
  codes, and give the ring period, the crossing times of O0, O1 and O2, the
  converters' delays, the slopes at the crossings and the ring's own tail
  current from its supply;
* one ring stage, taken from the gp_ring schematic with the extracted
  capacitance of O1P on its outputs, and one converter at its trip point
  give .noise at the crossing.

The stage delay follows td = t0 + Q / ITAIL + R / ITAIL^2 through the three
ring runs, and f = 1 / (16 td). Jitter is each crossing's rms noise over its
slope, summed over 16 ring crossings and 2 converter crossings of an output
period. It is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

Ring runs from code 0
   The first ring runs were at the tail currents of codes 0 and 31. At
   ss_n40C_1v62 the ring never ran at code 0: VREF is 0.90 V there, and at
   4.35 uA the replica stays 48 mV under VREF with VBL at the OTA's floor
   of 0.51 V, so RDY never rises and the clamps hold the ring. The whole
   oscillator does the same at code 0 (no frequency, VBL 0.51 V) and runs
   at 3.37 MHz at code 8 (debug runs of the model's decks at
   ss_n40C_1v62, extracted core). The ring runs now start at code 8.
   At that corner the best code is 22, and the search meets no code
   below 16. The limit is listed in the datasheet.

Tail current ahead of EN
   With the bench diode's current on from t = 0, the replica settled with
   VBL at VSS and the replica output at 0.22 V at ss_n40C_1v62, codes 4 and
   8, while the whole oscillator runs at code 8. The bias cell holds VBT at
   VDD while EN is low, so the bench current now rises with EN.

Jitter from the wrong noise figures
   The first noise run took the square root of ngspice's onoise_total, which
   is already an rms voltage (a 1 kOhm and 1 pF RC gives 64 uV, the kT/C
   figure). It also took the converter's output noise at CK at its trip
   point (0.12 V rms), and then its input noise referred to a source common
   to both inputs, so the jitter came out at 2.9 ns and then 22 ns (model
   bench at tt, extracted core). The stage noise is now divided by
   the slope as it stands, and the converter is driven and referred at its
   differential input over a band of 1/(2 d), with d its delay.

Two-point delay law, attempt 1
   td = t0 + Q / ITAIL through ring runs at codes 8 and 31 (``signoff sim
   signoff/gotphase.toml model``, four corners, extracted core, 2 ns step)
   gave freq_error_pct 0.22 at tt, 0.09 at ss_125C_1v62, 0.23 at
   ff_n40C_1v98 and 2.79 at ss_n40C_1v62, over the 2% limit. A ring run at
   the code-16 current showed why: at ss_n40C_1v62 the stage delay is 18.62,
   17.06 and 13.86 ns at codes 8, 16 and 31, so it is not linear in
   1 / ITAIL. VBL is 0.58 V at code 8, and with a VREF of 0.89 V the VBL
   stack leaves its linear region over part of the swing.

Three-point delay law, attempt 2
   The R / ITAIL^2 term and a third ring run at code 20 gave 0.07, 0.30,
   0.06 and 0.07% at tt, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98 (same
   command, 2 ns step), and the 1 ns step of the final bench gives the
   figures of the results table.

Supply current of the drawn tails
   The ring's supply current is 14% above that of a schematic tail copy
   whose drain follows the ring's cs1 (5.01 against 4.39 uA a tail, RDY
   high, in a model ring run at tt and code 0 made with RSW at 232 um while
   the planted fault was tried). The drawn tail is
   two w=4 devices, which LVS merges, while the bias cell's VBT diode and
   the copies are one w=8 device of another model bin. The trim and RSW are
   centred on the extracted core, so the frequency rows hold. The model
   takes the tail current from the ring's supply, and the bias cell's diode
   was left as it is.

Frequency-lock search
---------------------

gp_fll (rtl/gp_fll.sv) sets the trim code at start-up by counting PH0 against
the 1 MHz reference. After RESETN it drives code 16. For each bit from 4 down
to 0 it sets the bit, waits 4 us for the bias, counts rising CK edges over 128
REFCLK periods and clears the bit when the count is above 512. The code pair
that the bit search ends on is then settled by counts: the code below and the
code above are compared, and the one whose count is nearer 512 is kept.
LOCKED then rises, and TRIM holds until the next reset.

======== ========= ========================================================
Port     Direction Function
======== ========= ========================================================
REFCLK   in        reference clock, 1 MHz
RESETN   in        reset, active low, asserted asynchronously
CK       in        PH0 of the macro, about 4 MHz
TRIM     out [4:0] trim code, 16 while RESETN is low
LOCKED   out       high from the end of the search until the next reset, and
                   never high on a code whose ring was stopped
======== ========= ========================================================

State machine
~~~~~~~~~~~~~

The search runs in the REFCLK domain. The edge counter is the only logic in
the CK domain.

======== ==================== ===============================================
State    REFCLK periods       Action
======== ==================== ===============================================
SETTLE   4, up to 16          holds the new code while the bias settles, then
                              opens the window once the returned gate is low
WINDOW   128                  holds the count gate high, and gives the window
                              up if the gate is not back by the third edge
DRAIN    3 at 4 MHz, 16 at    waits for the counter to stop, then takes its
         most                 value
DECIDE   1                    keeps or clears the bit, sets the next code or
                              the final code
DONE     until reset          holds TRIM, with LOCKED high
FAULT    until reset          holds TRIM, with LOCKED low
======== ==================== ===============================================

When bit 0 is kept, the result was just measured and the code above it is
measured next, unless the result is 31. When bit 0 is cleared, the code
above the result was just measured, and the result itself was measured when
its lowest set bit was kept. Only a result of 0, with every bit cleared, has
no count, so code 0 is then measured. The search therefore takes five
windows, or six when the pair needs one more count. On equal distances from
512 the lower code is kept.

The counter is 11 bits wide and stops at 2047, so a CK of up to 16 MHz is
counted without wrapping.

Repeated and stopped windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A window is repeated at the same code when the returned gate hangs in any of
three ways:

* it is still high 16 periods after SETTLE begins, so the CK side has not
  seen the last gate fall (CK held while the gate was high);
* it is not high at the third REFCLK edge after the window opens, so CK did
  not run at the start of the window (a late start);
* it is not low 16 periods after the window closes, so CK stopped during the
  window.

Each code has 16 attempts, counted by the attempt register. After the
sixteenth the window is stopped. A window given up when it opens costs 7
periods, so the attempts cover a ring that starts up to about 110 us after
the reset release, and a gate held high by a stopped CK for up to about
250 us.

The third edge is the earliest that every running ring meets. The gate is
set on a REFCLK edge, two CK edges take it through the CK flops (under 1 us
above 2 MHz) and two REFCLK edges bring it back. A CK that starts after the
window opens but still meets the third edge loses at most about 0.6 us of
count (under 3 edges at 4 MHz, 0.5%). One edge later would allow about
1.6 us (1.3%), which would take most of the 1.5% frequency row. A CK below
2 MHz can miss the third edge and is then read as stopped. The lowest
frequency in the corner tables is 2.89 MHz (code 0, ss_125C_1v62).

A stopped window reads as above 512 when a lower code has counted edges,
because the ring then stops at the top of the replica's range, and as below
512 otherwise, because the ring does not start at low codes, as at code 0 at
ss_n40C_1v62 (Model). A window that comes back with a count of 0 is treated
as stopped. A stopped code is never kept in the pair step. If the search
would still end on one, it goes to FAULT, with LOCKED low and TRIM held,
until the next reset. A ring that runs at no code therefore ends in FAULT at
code 31 after five stopped windows, 566.8 us after the reset release.

Clock domain crossings
~~~~~~~~~~~~~~~~~~~~~~

Each single-bit signal crosses through two flip-flops, and the count
crosses as a held value.

=================== ============ ===========================================
Signal              Direction    Use
=================== ============ ===========================================
RESETN release      into each    asserted asynchronously, released on the
                    domain       second edge of that domain's clock
count gate          REFCLK to CK the counter clears on the edge at which the
                                 synchronised gate rises, and counts every
                                 later edge while it is high
gate, returned      CK to REFCLK a window opens only while this flag is low,
                                 must see it high by the third edge and
                                 reads the count only after it falls again
count, 11 bits      CK to REFCLK read directly, because it has been still for
                                 at least two REFCLK periods when the
                                 returned flag falls, and changes again only
                                 after the next gate
=================== ============ ===========================================

The counter clears only when the synchronised gate rises. If CK stops while
the gate is high, both CK flops hold it high, and a later window would add
its edges to the old count. Opening only on a low returned flag, at least
four periods after the gate fell, rules this out, because a CK side that
still holds the gate keeps the flag high.

Timing
~~~~~~

Each step takes 136 REFCLK periods: 4 to settle, 128 counting, 3 for the
count to come back and 1 to decide. A stopped window takes 113. The table
gives the time from the rising edge of RESETN to LOCKED for every run of the
search bench (``python3 -m gotphase.fll`` on commit 844befa, Icarus 13).

========================================= ======== ========== ================
Run                                       Windows  Repeated   RESETN to LOCKED
========================================= ======== ========== ================
tt_027C_1v80, ss_125C_1v62, fll_code_31,  5        0          682.8 us
fll_middle and fll_dip
ff_n40C_1v98, ss_n40C_1v62 and fll_code_0 6        0          818.8 us
fll_stopped                               6, one   15         795.8 us
                                          stopped
fll_stopped_high                          6, two   30         772.8 us
                                          stopped
fll_dead                                  5, all   75         no LOCKED, FAULT
                                          stopped             at 566.8 us
tt_027C_1v80, CK 12 us late               5        1          689.8 us
tt_027C_1v80, CK 50 us late               5        7          731.8 us
tt_027C_1v80, CK low from 200 to 320 us   5        3          863.8 us
========================================= ======== ========== ================

The search therefore ends within about 870 us of the reset release in every
run. The gotphase architecture (section Logic) gives 6 x 132 us, and the
settle wait and the return of the count flag add 4 periods to each step.

Verification
~~~~~~~~~~~~

You run both Icarus benches with ``python3 -m gotphase.fll FOLDER`` (sign-off
runs it as bench ``fll``). It checks every table first, compiles the benches
with ``iverilog -g2012`` and prints ``failures`` and ``unknown_outputs``. It
exits with an error, and prints no figure, when Icarus is missing, a bench
does not compile or stops, a table is missing or garbled, rtl/tables holds no
table or a bench's result line is missing.

The search bench (rtl/gp_fll_tb.sv) drives gp_fll with a 1 MHz REFCLK and an
oscillator model (rtl/gp_osc_model.sv). The model reads the f(code) table
given by ``+table=`` and follows TRIM 1.5 us after it changes, well inside
the 4 us settle wait. A frequency of 0 is a stopped ring. The model holds CK
low while its EN input is low and starts again 37 ns after EN rises. The
bench drives EN from three plusargs, each in us after the reset release:

======================== ==================================================
Plusarg                  Effect
======================== ==================================================
``+ck_late_us=``         CK starts this long after the release
``+ck_pause_us=``        CK is held low from this time
``+ck_pause_length_us=`` for this long, and must be given with the pause
======================== ==================================================

The bench runs once for every corner table in rtl/tables, for the seven
synthetic tables below and for three stimuli on the typical table. It fails
when LOCKED is not high within 1000 REFCLK periods of the reset release,
when the final code is not a best code of the table, when TRIM or LOCKED
moves in the 300 periods after the end of the search, and when an output is
unknown. On a table where no code runs, it fails instead if LOCKED rises.

===================== =====================================================
Case                  What it checks
===================== =====================================================
fll_code_0            every count above 512, best code 0 (code 0 measured
                      last)
fll_code_31           every count below 512, best code 31 (no code above)
fll_middle            monotonic, counts 503 at code 18 and 514 at code 19,
                      so the last step must move up to 19
fll_dip               top DAC bit 1.5 steps short, so code 15 runs above
                      code 16, best code 16
fll_stopped           no ring below code 9, best code 9, and the search
                      meets the stopped ring at code 8, which must read as
                      below 512
fll_stopped_high      no ring at codes 24 to 31, best code 23, and code 24
                      must read as above 512 in the bit search and must not
                      be kept in the pair step
fll_dead              no ring at any code, so LOCKED must stay low and TRIM
                      must hold
tt, CK 12 us late     the first window is repeated once, and the late
                      start must not shorten the count of code 16
tt, CK 50 us late     the first window is repeated seven times
tt, CK low from 200   CK stops inside the window of code 8 and is still
to 320 us             held when the next window is due, so the counter must
                      be cleared before code 8 is counted again
===================== =====================================================

The best code is taken from the rounded-down count of frequency x 128 us.
The hardware count is not always that value, because the window opens at an
arbitrary phase of CK and holds either the rounded-down count or one more.
In the runs above it read one more at code 16 of fll_middle (483 against
482) and at code 8 of fll_code_0 (619 against 618). The bench therefore accepts a code when its nearer possible count is no
farther from 512 than the farther possible count of the best code. Where two
codes are equally far from 512, both pass. A code at 0 Hz is never accepted.

Each new case fails on the search as it was before the repeated and stopped
windows were added: fll_stopped_high and fll_dead lock on code 31, the late
starts lock on code 17 and the pause locks on code 12 (search bench on that
RTL, commit 844befa).

The reset test (rtl/gp_fll_reset_tb.sv) holds RESETN low with REFCLK and CK
unknown for 2 us, then steps both clocks through x on every edge for 5 us,
then runs clean clocks (1 MHz and 4.1 MHz) before releasing RESETN and
running the search to lock. It records every output bit that is x or z at
any point from 2 ns after RESETN falls, and prints their number.

The planted fault (tests/faults/reversed_nearest_code.patch) turns the
final comparison round, so the search keeps the code whose count is farther
from 512. On a patched copy ``python3 -m gotphase.fll`` prints 10 failures:
three corner tables (ff_n40C_1v98, ss_n40C_1v62 and tt_027C_1v80), the three
stimuli on the typical table and fll_code_0, fll_middle, fll_dip and
fll_stopped. At ss_125C_1v62 both codes of the pair are accepted,
fll_code_31 ends with no final comparison, fll_stopped_high keeps the only
running code of its pair and fll_dead never locks.

Design failures
~~~~~~~~~~~~~~~

Reset at time 0
   With RESETN set low at time 0, the asynchronous resets saw no falling
   edge, and TRIM stayed unknown until the first REFCLK edge (0.5 us). The
   benches now start RESETN unknown and drive it low at 1 ns.

Model start
   The oscillator model first followed TRIM with ``always @(TRIM)``, which
   missed a TRIM that never changed after time 0, so CK never started. The
   model now also wakes when its table has been read.

Unknown check on a concatenation
   Icarus 12 and 13 return true for ``$isunknown`` of any concatenation,
   such as ``{TRIM, LOCKED}``, even when every bit is known. The search bench
   reported hundreds of false unknown outputs. The benches now use the
   reduction XOR (``^{TRIM, LOCKED} === 1'bx``) or test bit by bit.

Icarus 12
   The machine also holds Icarus 12 in /usr/bin, which rejects ``break`` and
   a ``string`` argument to ``$fgets``. The table reader uses a while loop and
   a reg buffer, and both benches give the same results on Icarus 12 and 13.

Stopped ring read as a slow one
   A window whose gate never came back first counted as 0 edges, so a ring
   stopped at codes 24 to 31 drove the search to code 31, where LOCKED rose
   with no clock. With every code stopped the bench passed, because every
   code was equally far from 512. Stopped windows now read as above or below
   512 by the rule above, a stopped code is never kept, and the bench never
   accepts a code at 0 Hz.

Late start
   A CK that started 8 us or more after the reset release shortened the
   first count, and the search locked on code 16 or 17 instead of 15 on the
   typical table (1.8 to 3.2% high). The window is now repeated until the
   gate comes back by the third edge.

Pause across two windows
   With CK held low from 200 to 320 us, the CK side kept its synchronised
   gate high, its counter was never cleared and the next count added to the
   old one. The search locked on code 12 (3.75% low). A window now opens
   only on a low returned flag.

Limits
~~~~~~

The search assumes that the frequency rises with the code. Where one DAC
step runs backwards near the target, it can end one or two codes from the
best code, within half a step plus half the backward step. Two tables in
tests/cases are kept as listed misses, which the fll bench does not run.
tests/test_fll.py checks that the search bench reports each as one failure
on the code given.

================== =============================================== =========
Table              Counts                                          Search
                                                                   ends on
================== =============================================== =========
fll_dip_miss       506 at 16, 512 at 15 and 518 at 17, best 15     16, 1.2%
                                                                   high
fll_dip_two_codes  507 at 14, 518 at 15 and 513 at 16, best 16     14, 0.90%
                                                                   low
================== =============================================== =========

The search never measures the best code of either table. A corner table
with such a step near its target would fail logic_bench, because the bench
compares with the best code of the whole table.

A pause of CK that starts and ends inside one window is not seen, because
the returned gate stays high throughout and falls normally after the window
closes. The count is then short. With CK held low from 100 to 120 us after
the release on the typical table, code 16 counts 440 instead of 521 and the
search locks on code 17. tests/test_fll.py keeps this run as a listed miss
with one failure on code 17. A CK that starts more than about 110 us late,
or stays stopped with the gate held for more than about 250 us, uses up the
attempts of a code, which is then read as stopped and may be locked past.

Place and route of the frequency-lock search
--------------------------------------------

gp_fll is placed and routed by the kit's stock OpenROAD flow on sky130hd.
The script ``flow/run.sh`` takes ``rtl/gp_fll.sv`` through synthesis,
floorplan, placement, clock tree, routing and the final report in
``build/flow``, and then reads three figures from the flow's own final
reports. You run it from the project's root::

   bash flow/run.sh

Progress goes to stderr, and stdout carries exactly three lines::

   route_violations = 0
   slack_slow_ns = 0.1578
   slack_fast_ns = 0.1178

The bench ``flow`` in the sign-off configuration runs the same command once,
with no corners, because the flow times its own two Liberty views whatever
the analog corner. The rows logic_routed, logic_slack_slow and
logic_slack_fast read its figures. To run the flow on another copy of the
RTL, name the file in ``GP_FLL_RTL``.

Settings
~~~~~~~~

==========================  ==============================================
Setting                     Value
==========================  ==============================================
Platform                    sky130hd
HDL front end               slang (``SYNTH_HDL_FRONTEND``)
Slow view (``slow``)        sky130_fd_sc_hd__ss_n40C_1v60
Fast view (``fast``)        sky130_fd_sc_hd__ff_n40C_1v95
Hold repair margin          0.1 ns (``HOLD_SLACK_MARGIN``)
Core utilisation            30%
Placement density           0.60
Threads                     2 (``NUM_CORES``)
ABC delay target            125000 ps (``ABC_CLOCK_PERIOD_IN_PS``)
==========================  ==============================================

Both views come from the PDK's own Liberty folder and are the nearest to the
macro's supply range of 1.62 to 1.98 V. The cold slow view is used because
it is the slower one for data at 1.60 V. A standalone OpenROAD session on the
routed gp_fll of the run below, reading four views, gave a longest
register-to-register arrival of 12.07 ns on refclk and 6.17 ns on ck with
ss_n40C_1v60, against 10.51 ns and 5.79 ns with ss_100C_1v60. Every view met
setup and hold in that session (worst hold 0.1116 ns, at ff_n40C_1v95).

The ABC delay target is set by hand, because the flow otherwise takes the
first ``-period`` of the SDC, which is REFCLK's 1000 ns, as 1000 ps.

Clocks and constraints
~~~~~~~~~~~~~~~~~~~~~~

=======  ======  =======  ===============================================
Clock    Port    Period   Ports timed against it
=======  ======  =======  ===============================================
refclk   REFCLK  1000 ns  RESETN in (200 ns max), TRIM and LOCKED out
                          (200 ns max), all with 0 ns min
ck       CK      125 ns   RESETN in (25 ns max, 0 ns min)
=======  ======  =======  ===============================================

CK is PH0, which runs at 4 MHz only at the best code. The search tries every
bit on its way down, so PH0 meets codes up to 31, where the tail current is
75/60 of that at code 16. At ff_n40C_1v98 the best code is 10, so code 16
runs at about 4.4 MHz and code 31 at about 5.6 MHz, an estimate that takes
the frequency as proportional to the tail current. CK is therefore timed at
8 MHz, which also covers an uneven PH0 duty cycle.

The two clocks are asynchronous (``set_clock_groups -asynchronous``),
because the domains meet only through the two-flop synchronisers and the
count handshake of gp_fll. RESETN clears both domains, so its input delay is
given against each clock. Inputs are driven by sky130_fd_sc_hd__buf_2 and
outputs carry 20 fF.

The SDC applies a 5% derate to cell and net delays
(``set_timing_derate -early 0.95`` and ``-late 1.05``). The flow carries it
into the SDC of every stage, so the timing repairs and the final report both
see it. The script fails if the SDC of the final report does not hold both
factors.

Figures
~~~~~~~

route_violations is the detailed router's count of DRC violations, checked
against the violations listed in its report, plus the nets with antenna
violations after routing. slack_slow_ns and slack_fast_ns are each the worst
of setup and hold slack at that view. They are written by
``flow/corner_slack.tcl``, which the flow sources at the end of its final
report, after OpenRCX extraction, and they must agree within 1 ps with the
final report's own worst setup and hold slack over both views. The same
hook runs ``check_setup``, which must find no unconstrained endpoint, no
port without a delay and no loop. A failed stage, a missing or unreadable
report, a view with no constrained path, an untimed path or a disagreement
ends the script with exit status 1 and no figure.

Results
~~~~~~~

The figures come from ``signoff sim signoff/gotphase.toml fll flow`` (no
corners) on a clone of commit 887470a, with the search's repairs for stopped,
late and paused clocks, in 4 min 7 s on 2 threads. The clean-clone CI run of
commit 3b4ff22, before those repairs, gave 0 violations and 0.1462 and
0.0982 ns, and the first cut of the search 0.1546 and 0.1126 ns in 4 min
38 s.

==========================  ============  ============
Figure                      slow          fast
==========================  ============  ============
Setup slack                 99.30 ns      99.74 ns
Hold slack                  0.1578 ns     0.1178 ns
Row figure (worst)          0.1578 ns     0.1178 ns
==========================  ============  ============

Route violations are 0 (0 DRC, 0 antenna nets). Synthesis gives 606 cells
with 96 flip-flops, against 84 flip-flops before the repairs, on a die of
138.8 um square (128.5 um before).

The setup slack is large because CK is timed at 8 MHz, and its worst path is
RESETN against ck. The slack figures are hold figures, set by the hold
repair margin of 0.1 ns.

Failures and fixes
~~~~~~~~~~~~~~~~~~

Corner slack report
   The first report hook called ``report_worst_slack -corner``, which the
   OpenSTA inside this OpenROAD rejects (STA-0562), and the final report
   stopped. The hook now calls ``sta::worst_slack -corner``.

Stale final report
   After that failure the final report's log stayed in place, so a second
   ``make finish`` skipped the step, exited 0 and left the old, broken
   slack report. The script therefore empties ``build/flow`` before every
   run and reads figures only after every stage has passed.

Crossed corners
---------------

The four corners that sign-off holds pair slow transistors with high
passives and fast transistors with low passives, at one supply each. The
configuration signoff/crossed/gotphase_crossed.toml includes
signoff/gotphase.toml whole, with its rows, benches and drawn cells, and adds
the thirteen corners below. CI does not run it, because ``make test`` only
runs the configurations directly in signoff/. You run it with
``make crossed`` (build/crossed/), which calls ``signoff sim
signoff/crossed/gotphase_crossed.toml BENCH --corner NAMES --samples 0 -j 3``
for the block benches and phases at every crossed corner and for trim at
four of them. It takes about 75 minutes on three cores. With ``--corner``,
every row is judged at the named corners, including supply_current, which
the specification holds at typical alone, so its figures at crossed corners
are given for information only.

Every figure below comes from the extracted core (gp_ring, gp_replica_bias
and gp_latch_ring, capacitance only) with gp_bias, gp_d2s and gp_buffer on
the schematic, as signoff sim prints it. No mismatch samples were run.

=======================  =======  ======  ======  ====  ====
Corner                   Process  VDD     Temp    Res   Cap
=======================  =======  ======  ======  ====  ====
ss_n40C_1v98             ss       1.98 V  -40 C   high  high
ff_125C_1v62             ff       1.62 V  125 C   low   low
ff_125C_1v98             ff       1.98 V  125 C   low   low
ss_n40C_1v62_rc_low      ss       1.62 V  -40 C   low   low
ss_125C_1v62_rc_low      ss       1.62 V  125 C   low   low
ff_n40C_1v98_rc_high     ff       1.98 V  -40 C   high  high
ff_125C_1v62_rc_high     ff       1.62 V  125 C   high  high
tt_027C_1v80_rhigh_clow  tt       1.80 V  27 C    high  low
tt_027C_1v80_rlow_chigh  tt       1.80 V  27 C    low   high
sf_n40C_1v62             sf       1.62 V  -40 C   typ   typ
fs_n40C_1v62             fs       1.62 V  -40 C   typ   typ
sf_125C_1v62             sf       1.62 V  125 C   typ   typ
fs_125C_1v62             fs       1.62 V  125 C   typ   typ
=======================  =======  ======  ======  ====  ====

The skewed processes are run at the low supply only, where headroom is
smallest, and with typical passives.

First run
~~~~~~~~~

The tables of the first run are from the cells before the fixes below and
before the well bias change (ring pair wells on VDD, CTAT share 38%, RSW
l=320 um). A figure in bold misses its row.

Block benches (``signoff sim signoff/crossed/gotphase_crossed.toml
ring_gain d2s_levels latch_ring loop bias enable_low --corner NAMES
--samples 0 -j 3``):

=======================  ==========  ===========  =============  ==========  ===========  =============  =============  ============
Corner                   Stage gain  Tail margin  Pair high      CK low      CK high      Trim step      Idle current   IREF pin
=======================  ==========  ===========  =============  ==========  ===========  =============  =============  ============
Row                      >= 2.5                   >= 1.0 V       <= 0.1 V    >= 1.55 V    <= 2.5%        <= 1.0 uA      <= 0.1 V
ss_n40C_1v98             7.62        0.404 V      1.427          0.0000      1.980        2.27           0.000          0.007
ff_125C_1v62             3.38        0.543 V      **0.981**      0.0003      1.620        2.07           **2.846**      0.010
ff_125C_1v98             3.46        0.849 V      **0.981**      0.0082      1.980        2.05           **5.580**      0.009
ss_n40C_1v62_rc_low      5.96        0.182 V      1.419          0.0000      1.620        2.29           0.000          0.008
ss_125C_1v62_rc_low      3.76        0.381 V      1.147          0.0001      1.620        2.24           0.122          0.014
ff_n40C_1v98_rc_high     7.37        0.533 V      1.266          0.0000      1.980        2.27           0.002          0.005
ff_125C_1v62_rc_high     4.02        0.488 V      **0.981**      0.0003      1.620        2.07           **2.846**      0.010
tt_027C_1v80_rhigh_clow  5.40        0.430 V      1.231          0.0000      1.800        2.27           0.009          0.008
tt_027C_1v80_rlow_chigh  4.61        0.485 V      1.231          0.0000      1.800        2.27           0.009          0.008
sf_n40C_1v62             6.23        0.122 V      1.463          0.0000      1.620        2.28           0.001          0.007
fs_n40C_1v62             6.37        0.316 V      1.209          0.0000      1.620        2.29           0.000          0.008
sf_125C_1v62             3.79        0.341 V      1.198          0.0001      1.620        2.24           0.291          0.011
fs_125C_1v62             3.84        0.537 V      **0.931**      0.0009      1.620        2.19           **1.374**      0.013
=======================  ==========  ===========  =============  ==========  ===========  =============  =============  ============

The columns are the rows ring_stage_gain, converter_swing,
converter_clock_low, converter_clock_high, trim_step, disabled_current and
disabled_iref_pin. The tail margin of the ring (ring_gain) has no row.
disabled_phases_low and disabled_phases_high are met at every corner
(0.35 mV at most).

=======================  =============  ==============  ================  =============  ===================
Corner                   Loop PM (deg)  Loop gain (dB)  Swing error (mV)  Settling (us)  Latch spacing (deg)
=======================  =============  ==============  ================  =============  ===================
Row                      >= 60
ss_n40C_1v98             82.2           26.3            -2.5              0.90           44.99 to 45.03
ff_125C_1v62             77.3           40.4            -1.1              1.25           44.99 to 45.02
ff_125C_1v98             78.5           43.7            -2.1              1.30           44.99 to 45.02
ss_n40C_1v62_rc_low      66.4           51.2            -0.2              1.04           **void**
ss_125C_1v62_rc_low      79.8           36.5            0.6               1.36           **void**
ff_n40C_1v98_rc_high     138.7          1.8             -29.5             0.75           45.00 to 45.02
ff_125C_1v62_rc_high     68.6           41.7            -2.1              1.06           44.99 to 45.02
tt_027C_1v80_rhigh_clow  63.9           34.9            -1.9              1.01           44.99 to 45.03
tt_027C_1v80_rlow_chigh  71.2           49.8            -1.0              1.03           44.99 to 45.03
sf_n40C_1v62             83.7           19.1            -3.1              1.17           **void**
fs_n40C_1v62             61.2           47.6            -0.9              1.08           44.99 to 45.03
sf_125C_1v62             79.8           42.7            -0.3              1.20           44.99 to 45.03
fs_125C_1v62             68.7           43.0            -1.9              1.18           44.99 to 45.03
=======================  =============  ==============  ================  =============  ===================

The loop columns come from the loop bench, whose only row is
loop_stability. The latch ring bench (latch_ring) has no row. Its spacings
are held to the specification's 42.5 to 47.5 degrees here, and every run
that completed reports rotation_ok = 1. The phase margin of 138.7 degrees
at ff_n40C_1v98_rc_high meets the row but has no meaning, because the loop
no longer regulates there (see below).

The whole macro at code 16 (``signoff sim
signoff/crossed/gotphase_crossed.toml phases --corner NAMES --samples 0
-j 2``):

=======================  ==========  ================  ========  ========  =============  ===========  ==========
Corner                   Output      Spacing           Rotation  Start-up  Bias settled   Stray edges  Supply
=======================  ==========  ================  ========  ========  =============  ===========  ==========
Row                                  42.5 to 47.5 deg  1         <= 4 us   <= 2 us        0
ss_n40C_1v98             3.938 MHz   44.98 to 45.02    1         1.29 us   0.99 us        0            104.7 uA
ff_125C_1v62             4.114 MHz   44.99 to 45.03    1         1.48 us   1.29 us        0            104.6 uA
ff_125C_1v98             4.282 MHz   44.99 to 45.02    1         1.33 us   1.34 us        **32**       122.8 uA
ss_n40C_1v62_rc_low      4.174 MHz   44.96 to 45.05    1         1.44 us   1.14 us        0            100.6 uA
ss_125C_1v62_rc_low      4.011 MHz   44.99 to 45.04    1         1.54 us   1.39 us        0            99.1 uA
ff_n40C_1v98_rc_high     4.263 MHz   44.98 to 45.02    1         1.14 us   0.83 us        0            109.1 uA
ff_125C_1v62_rc_high     3.641 MHz   44.99 to 45.02    1         1.45 us   1.13 us        0            100.3 uA
tt_027C_1v80_rhigh_clow  3.795 MHz   44.99 to 45.02    1         1.31 us   0.98 us        0            101.1 uA
tt_027C_1v80_rlow_chigh  4.289 MHz   44.98 to 45.03    1         1.36 us   1.09 us        0            105.6 uA
sf_n40C_1v62             4.239 MHz   44.96 to 45.07    1         1.54 us   1.27 us        0            99.7 uA
fs_n40C_1v62             3.664 MHz   44.99 to 45.02    1         1.43 us   1.08 us        0            98.2 uA
sf_125C_1v62             4.043 MHz   44.98 to 45.04    1         1.44 us   1.26 us        0            99.3 uA
fs_125C_1v62             3.577 MHz   44.99 to 45.03    1         1.55 us   1.24 us        0            98.3 uA
=======================  ==========  ================  ========  ========  =============  ===========  ==========

The rows are spacing, function, startup, bias_startup and no_stray_edges.
The supply current is for information, since supply_current holds only at
typical.

The trim search ran where the output at code 16 lies farthest from 4 MHz:
the three slowest crossings and the fastest one (``signoff sim
signoff/crossed/gotphase_crossed.toml trim --corner NAMES --samples 0
-j 2``). The rows are trim_window (codes 3 to 28) and freq_trimmed (3.94
to 4.06 MHz).

=======================  =========  ==========
Corner                   Best code  Output
=======================  =========  ==========
ff_125C_1v62_rc_high     24         4.003 MHz
fs_125C_1v62             26         4.017 MHz
fs_n40C_1v62             22         3.978 MHz
tt_027C_1v80_rlow_chigh  11         3.985 MHz
=======================  =========  ==========

Failures and fixes
~~~~~~~~~~~~~~~~~~

Converter pair high level at fast and hot corners (converter_swing)
   With the pair's wells on the tail, the pair node reached only 0.981 V at
   ff_125C_1v62, ff_125C_1v98 and ff_125C_1v62_rc_high, and 0.931 V at
   fs_125C_1v62 (d2s_levels). With the input low the pair node follows the
   tail, which sits one lvt source-gate voltage above the input, and that
   voltage is smallest with fast PMOS at 125 C (threshold 0.11 V at
   fs_125C_1v62, schematic operating point). The wells now sit on VDD, so
   body effect raises the threshold to 0.26 V there. The pair node then
   reaches 1.051 V at fs_125C_1v62, 1.095 V at ff_125C_1v62 and 1.155 V at
   ff_125C_1v98, and 1.335, 1.452, 1.236 and 1.388 V at tt_027C_1v80,
   ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98, with CK levels within 1.5
   mV of the rails (``signoff sim signoff/crossed/gotphase_crossed.toml
   d2s_levels enable_low --corner ... --samples 0``). The cost is headroom
   at cold. With both inputs at 0.48 V, the tail keeps 0.098 V above its
   saturation voltage at ss_n40C_1v62 and 0.056 V at sf_n40C_1v62, against
   0.162 and 0.112 V before (schematic operating point of one converter).
   Narrower and longer pairs of the same area (w=3 l=4) gave 1.099 V at
   fs_125C_1v62 but left no margin at sf_n40C_1v62, so they were not used.

   At tt_027C_1v80 the phases bench with both fixes gives spacings of 44.98
   to 45.03 degrees, rotation, start-up in 1.32 us, no stray edges and 104.2
   uA, within supply_current (``signoff sim
   signoff/crossed/gotphase_crossed.toml phases --corner
   tt_027C_1v80,ff_125C_1v98 --samples 0``). Its waveforms from t = 0 show
   PH0 to PH3 at VSS and PH4 to PH7 at VDD until the start, PH0 rising first
   at 1.05 us and no edge out of turn.

   The converter's input load on the ring also falls. The macro at code 16
   runs at 4.143 MHz at tt_027C_1v80 against 4.03 MHz before, and at
   4.501 MHz against 4.282 MHz at ff_125C_1v98 (phases, extracted core).
   The trim search at ff_n40C_1v98 then finds code 5
   (3.990 MHz, against code 7 before), two codes inside trim_window, with
   VBL at 0.53 V. The spacing mismatch row
   (30 samples at tt) has not been run since, and must be before the change
   is taken.

Idle current at fast and hot corners (disabled_current)
   With EN low the macro drew 5.58 uA at ff_125C_1v98, 2.85 uA at
   ff_125C_1v62 and 1.37 uA at fs_125C_1v62 (enable_low). A run with one
   supply for each block at ff_125C_1v98 put 5.18 uA in the eight phase
   buffers, 0.16 uA in the converters, 0.11 uA in the replica, 0.10 uA in
   gp_bias and 0.06 uA in the latch ring. The buffers' PMOS at l=0.15 leak
   224 nA/um there, against 8.2 nA/um at l=0.18 and 0.04 nA/um at l=0.25,
   while their drive at ss_n40C_1v62 falls by 19% and 42% (single-device
   operating points). Both buffer PMOS are now l=0.18, 1.25 times as wide
   (w=1.9 and 7.5). The macro then draws 0.502 uA at ff_125C_1v98, 0.384 uA
   at ff_125C_1v62 and 0.418 uA at fs_125C_1v62, and 0.005, 0.0003, 0.065
   and 0.0007 uA at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and
   ff_n40C_1v98, with PH0 to PH3 within 4 uV of VSS and PH4 to PH7 at VDD.

Latch ring bench window
   The latch_ring bench voided at ss_n40C_1v62_rc_low, ss_125C_1v62_rc_low
   and sf_n40C_1v62, because the search for the last output's next rise ran
   past the 4.0 us stop (the first PH0 rise after 2.7 us came at 2.783 us).
   The circuit ran in rotation with spacings of 44.99 to 45.05 degrees in
   those runs. With the fixed cells, the search at the locked corner
   ss_n40C_1v62 also ends at 4.0017 us. The bench now stops at 4.1 us and
   keeps its window. Its waveforms from t = 0 at ss_n40C_1v62 show the
   recovery from Q = 1010 within the first 0.15 us and every output's next
   rise before 4.1 us. With both fixes above, the spacings are 44.98 to
   45.05 degrees with rotation_ok = 1 at the three crossings and at the four
   locked corners (``signoff sim signoff/crossed/gotphase_crossed.toml
   latch_ring --corner ... --samples 0``).

Stray edges at ff_125C_1v98 (no_stray_edges)
   The macro gave 32 stray edges at ff_125C_1v98. Every PH output toggled
   four times within 35 ns of RDY (1.20 to 1.24 us), then ran in rotation.
   A run with the clocks probed showed the cause. At RDY the start clamps
   hold O0P and O2P at VSS, and O0N carries no current, so both inputs of
   the CK0 and CK180 converters sit near VSS. Stage 1 and 2 are then
   balanced, and O2N reaches only 0.22 V, because VBL is high (1.1 V) and
   the load strong at this corner. Every converter's pair node sits at
   about 0.60 V, at the output stage's threshold, so all four clocks rise
   together to between 0.6 and 1.6 V while the clears let go, and the latch
   ring runs free until the ring's swing builds up. The design relies on
   the clamp state giving CK180 and CK270 high and CK0 and CK90 low, which
   holds at every other corner run. With both cell fixes above, the same
   bench gives 0 stray edges at ff_125C_1v98 and at tt_027C_1v80, and the
   waveforms from t = 0 show PH0 rising first. The handoff still depends on
   where a converter with equal inputs settles, so the case stays listed.
   A lasting fix puts a defined differential on O0 during the clamp (in
   gp_ring), or holds the clocks for a few stage delays after the clamps
   let go.

Replica loop out of regulation at ff_n40C_1v98_rc_high
   The loop bench gave a loop gain of 1.8 dB and VREP 29.5 mV under VREF.
   High resistors raise VREF to 0.830 V (0.704 V at ff_n40C_1v98), and the
   fast native diode stack alone then carries 4.39 of the 6.02 uA tail at
   VREP = 0.804 V. To shed current, VBL must fall to about 0.52 V, but the
   OTA's native output device (gate at VREF, source at the 0.443 V tail)
   enters triode below about 0.63 V (vds 0.08 V against vdsat 0.18 V,
   schematic operating point). The floor of the OTA output follows VREF,
   and the load's need falls as VREF rises, so the two cross at this corner.
   The ring still runs in rotation there, at 4.263 MHz at code 16. The same
   floor lowers the DC loop gain to 19.1 dB at sf_n40C_1v62 and 26.3 dB at
   ss_n40C_1v98. Lowering the OTA floor, weakening the diode share of the
   load, or deriving ISW from the resistor so that VREF follows it less
   would each remove it.

Rows kept from these cases
~~~~~~~~~~~~~~~~~~~~~~~~~~


Two fixed cases are kept as rows of signoff/gotphase.toml on short benches
at a locked corner: converter_swing_hot (d2s_levels at ff_n40C_1v98 with at
= {temp = 125, vdd = 1.62}) and disabled_current_hot (enable_low at
ff_n40C_1v98 with at = {temp = 125, vdd = 1.98}). Each adds one run of about
10 s. On the fixed cells they give 1.095 V and 0.502 uA (``signoff sim
signoff/gotphase.toml d2s_levels enable_low --samples 0``). The cells before
the fixes gave 0.981 V and 5.58 uA under the same conditions (ff_125C_1v62
and ff_125C_1v98, whose passives do not enter these benches). The skewed
processes (fs_125C_1v62 for the converter) and the crossed passives can't be
reached by ``at`` and stay listed here, as do the stray edges, the replica
loop and the trim reach.

Not run in the first run
~~~~~~~~~~~~~~~~~~~~~~~~

No mismatch sample was run at any crossed corner. The drift bench, the
converter and clock spacing benches and the drawn-cell configurations
(gp_ring, gp_replica_bias, gp_latch_ring) were not run at crossed corners.
After the two cell fixes, only d2s_levels, enable_low and latch_ring were
run at the crossings and locked corners named above, phases at tt_027C_1v80
and ff_125C_1v98, and trim at ff_n40C_1v98. Of the drawn-cell rows that
load the converters or buffers, ring_quadrature (0.020 degree, ``signoff sim
signoff/gp_ring.toml ring_quadrature --corner tt_027C_1v80 --samples 0``)
and latch_spacing (0.016 degree, ``signoff sim signoff/gp_latch_ring.toml
latch_spacing --corner tt_027C_1v80 --samples 0``) were run at tt_027C_1v80
alone. The whole ``make test`` was not run on the fixed cells.

Second run, design as built
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the well bias change, the new CTAT share and RSW l=322 um, ``make
crossed`` was run again (block benches and phases at every crossed corner,
trim at four), with the replica's MIM capacitor still at 0.5 pF. Every row
is met at every crossed corner except the two below.

=======================  ==========  ===========  =========  =========  =========  ========  ==========  ============  ==============
Corner                   Stage gain  Tail margin  Pair high  Trim step  Idle       Loop PM   Loop gain   Swing error   Latch spacing
=======================  ==========  ===========  =========  =========  =========  ========  ==========  ============  ==============
Row                      >= 2.5                   >= 1.0 V   <= 2.5%    <= 1.0 uA  >= 60
ss_n40C_1v98             6.30        0.568 V      1.526      2.27       0.000      73.9      29.8 dB     -2.1 mV       44.99 to 45.03
ff_125C_1v62             2.94        0.674 V      1.095      2.07       0.389      80.6      26.1 dB     0.8 mV        44.99 to 45.02
ff_125C_1v98             2.79        1.046 V      1.155      2.05       0.507      78.1      40.3 dB     -1.4 mV       45.00 to 45.02
ss_n40C_1v62_rc_low      5.49        0.262 V      1.452      2.29       0.000      65.3      49.4 dB     0.0 mV        44.99 to 45.05
ss_125C_1v62_rc_low      3.48        0.505 V      1.236      2.24       0.065      80.5      24.2 dB     2.6 mV        44.99 to 45.04
ff_n40C_1v98_rc_high     5.72        0.720 V      1.388      2.27       0.001      93.0      **9.3 dB**  **-11.1 mV**  45.00 to 45.02
ff_125C_1v62_rc_high     3.19        0.652 V      1.095      2.07       0.390      74.0      40.6 dB     -1.0 mV       44.99 to 45.02
tt_027C_1v80_rhigh_clow  4.48        0.585 V      1.335      2.27       0.005      **54.7**  45.7 dB     -1.2 mV       44.99 to 45.02
tt_027C_1v80_rlow_chigh  4.03        0.620 V      1.335      2.27       0.005      64.3      49.2 dB     -0.8 mV       44.99 to 45.02
sf_n40C_1v62             5.46        0.216 V      1.486      2.28       0.001      78.9      26.4 dB     -1.6 mV       44.98 to 45.05
fs_n40C_1v62             5.55        0.417 V      1.283      2.29       0.000      **58.6**  45.9 dB     -0.8 mV       44.99 to 45.03
sf_125C_1v62             3.24        0.484 V      1.278      2.24       0.162      82.1      36.0 dB     0.8 mV        44.99 to 45.04
fs_125C_1v62             3.22        0.679 V      1.050      2.19       0.430      71.3      33.0 dB     -0.6 mV       44.99 to 45.02
=======================  ==========  ===========  =========  =========  =========  ========  ==========  ============  ==============

The figures come from ``make crossed`` (``signoff sim
signoff/crossed/gotphase_crossed.toml ring_gain d2s_levels latch_ring loop
bias enable_low --samples 0 -j 3``, extracted core). The converter clock
levels are within 1.5 mV of the rails at every crossing, the IREF pin sits
at 14 mV or less with EN low, and the rows converter_swing_hot and
disabled_current_hot read 1.050 V and 0.515 uA at worst.

Loop margin at tt with high resistors and low capacitors, and at fs_n40C_1v62
   The loop kept 54.7 and 58.6 degrees there, and 57.6 degrees at the
   locked tt corner. This is the design failure "Loop margin with the
   higher swing" above. With the MIM capacitor at 0.8 pF the loop keeps
   63.4 and 67.4 degrees at these two crossings (``signoff sim
   signoff/crossed/gotphase_crossed.toml loop --corner ... --samples 0``,
   extracted core). The other crossings were not run again at 0.8 pF.

Replica loop at its floor at ff_n40C_1v98_rc_high (listed, open)
   The loop gain is 9.3 dB and VREP sits 11.1 mV under VREF at code 16, as
   in the first run. High resistors raise VREF (0.73 V), the fast native
   load then needs VBL near 0.58 V, and the OTA's output device leaves
   saturation there. The ring still runs in rotation at this crossing. The
   case stays listed: lowering the OTA floor (a lower-threshold or folded
   output) or a load that needs a higher VBL at fast corners would remove
   it, and neither was tried.

Stray edges at ff_125C_1v98 (listed)
   The phases bench gives no stray edge at ff_125C_1v98 or at any other
   crossing with the design as built (table below). The hand-off at RDY
   still rests on converters whose inputs both sit near VSS under the start
   clamp, so the case stays listed. Holding the clocks for a few stage
   delays after the clamps let go, or a defined differential on O0 during
   the clamp, would remove the dependence. Neither was tried.

The whole macro at code 16 runs in rotation at every crossing, with no
stray edge (``signoff sim signoff/crossed/gotphase_crossed.toml phases
--samples 0 -j 3``, extracted core, MIM capacitor at 0.5 pF). The supply
current is for information only.

=======================  =========  ================  ========  ========  ============  ===========  ========
Corner                   Output     Spacing           Rotation  Start-up  Bias settled  Stray edges  Supply
=======================  =========  ================  ========  ========  ============  ===========  ========
Row                                 42.5 to 47.5 deg  1         <= 4 us   <= 2 us       0
ss_n40C_1v98             3.734 MHz  44.98 to 45.02    1         1.19 us   0.87 us       0            106.9 uA
ff_125C_1v62             4.334 MHz  44.99 to 45.03    1         1.37 us   1.11 us       0            105.6 uA
ff_125C_1v98             4.415 MHz  44.99 to 45.02    1         1.34 us   1.13 us       0            117.6 uA
ss_n40C_1v62_rc_low      4.115 MHz  44.95 to 45.07    1         1.31 us   0.98 us       0            104.3 uA
ss_125C_1v62_rc_low      4.038 MHz  44.98 to 45.04    1         1.47 us   1.25 us       0            102.0 uA
ff_n40C_1v98_rc_high     3.981 MHz  44.99 to 45.02    1         1.08 us   0.79 us       0            110.3 uA
ff_125C_1v62_rc_high     3.965 MHz  44.99 to 45.02    1         1.36 us   1.10 us       0            102.0 uA
tt_027C_1v80_rhigh_clow  3.895 MHz  44.99 to 45.02    1         1.22 us   0.90 us       0            105.1 uA
tt_027C_1v80_rlow_chigh  4.264 MHz  44.98 to 45.03    1         1.24 us   0.95 us       0            109.2 uA
sf_n40C_1v62             4.281 MHz  44.96 to 45.06    1         1.44 us   1.00 us       0            103.8 uA
fs_n40C_1v62             3.597 MHz  44.97 to 45.04    1         1.30 us   0.95 us       0            102.0 uA
sf_125C_1v62             4.276 MHz  44.98 to 45.04    1         1.38 us   1.15 us       0            103.1 uA
fs_125C_1v62             3.812 MHz  44.99 to 45.02    1         1.44 us   1.14 us       0            101.4 uA
=======================  =========  ================  ========  ========  ============  ===========  ========

The trim search at the four crossings farthest from 4 MHz at code 16 in the
first run gives codes 20 (fs_125C_1v62, 3.983 MHz), 17
(ff_125C_1v62_rc_high, 4.010 MHz), 23 (fs_n40C_1v62, 4.007 MHz) and 11
(tt_027C_1v80_rlow_chigh, 3.981 MHz), inside trim_window and freq_trimmed
(``signoff sim signoff/crossed/gotphase_crossed.toml trim --samples 0 -j
3``, extracted core).

Not run in the second run: mismatch samples, the drift bench and the
drawn-cell configurations at crossed corners, and the block benches and
phases with the 0.8 pF MIM capacitor (only the loop bench at
tt_027C_1v80_rhigh_clow and fs_n40C_1v62 was run with it).

Run time
--------

With the first cut, a whole CI run (``bash .ci/run`` on a clean clone with an
empty HOME, 8 cores, eight ngspice runs at a time) took 42 min 8 s of real
time and 285 CPU minutes. The sign-off spec check took 2204 s and the planted fault 273 s. A
phases run took about 6.6 min with every core busy, a trim run about 8 min and
a drift run about 6.5 min. This is above the 30-minute aim and about four
times the plan's estimate of 70 CPU minutes, mostly because the 34 phases
runs (four corners and 30 mismatch samples) take about 6 CPU minutes each at
reltol 1e-4 and a 0.5 ns step.

Transient step of the phases bench
   The first cut at tt and code 16 was run with the step and stop changed
   in a copy of tb/phases.sp (``signoff sim signoff/gotphase.toml phases
   --corner tt_027C_1v80 --samples 0``, schematic). A 0.5 ns step to 5.7 us
   gave 3.7872 MHz in 6.9 min, a 1 ns step to 3.6 us gave 3.7862 MHz
   (0.03% apart) in 4.5 min, and a 2 ns step gave 3.7824 MHz (0.10% from
   1 ns). The step is limited by the circuit's own edges, so the time falls
   less than the step grows. A run with reltol 1e-3 took 1.7 min but moved
   the spacings by up to 0.8 degree, so reltol stays at 1e-4. The bench now
   runs at 1 ns to 3.2 us, which leaves room for a start-up of up to 2.0 us
   and four good cycles after it. A longer start-up fails the measurement,
   because too few good cycles remain.

Step and tolerance of the macro benches
   The phases bench was run with the step, the stop time and reltol changed
   in copies of tb/phases.sp and signoff/gotphase.toml (``signoff sim
   signoff/gotphase.toml phases --corner NAME --samples 0``, extracted core,
   one run at a time where a CPU time is given). The reference is the
   setting of the last clean-clone run (reltol 1e-4, 1 ns, EN at 0.2 us,
   stop 3.2 us), and its ss_n40C_1v62 line is taken from that run (commit
   75d991a).

   ============= ========= ====== ========== ========== =================
   Corner        reltol    Step   Stop, EN   f (MHz)    Spacings (deg)
   ============= ========= ====== ========== ========== =================
   tt_027C_1v80  1e-4      1 ns   3.2, 0.2   4.0757     44.987 to 45.024
   tt_027C_1v80  1e-4      2 ns   3.2, 0.2   4.0757     44.952 to 45.050
   tt_027C_1v80  5e-4      1 ns   3.2, 0.2   4.0758     44.973 to 45.038
   tt_027C_1v80  1e-3      1 ns   3.2, 0.2   4.0762     44.898 to 45.115
   tt_027C_1v80  1e-3      0.5 ns 3.2, 0.2   4.0765     44.882 to 45.125
   tt_027C_1v80  1e-3      1 ns   2.8, 0.1   4.0760     44.883 to 45.098
   tt_027C_1v80  1e-3      2 ns   2.8, 0.1   4.0742     44.702 to 45.319
   tt_027C_1v80  1e-3      4 ns   2.8, 0.1   4.0677     43.174 to 47.431
   ff_n40C_1v98  1e-4      1 ns   2.8, 0.1   4.4168     44.977 to 45.023
   ff_n40C_1v98  1e-3      1 ns   2.8, 0.1   4.4165     44.904 to 45.121
   ss_n40C_1v62  1e-4      1 ns   3.2, 0.2   3.7009     44.953 to 45.053
   ss_n40C_1v62  1e-3      2 ns   2.8, 0.1   3.6957     44.265 to 45.464
   ss_n40C_1v62  1e-3      1 ns   2.8, 0.1   3.7000     44.876 to 45.178
   ss_n40C_1v62  5e-4      1 ns   2.8, 0.1   3.7005     44.800 to 45.236
   ============= ========= ====== ========== ========== =================

   The step barely sets the run time at reltol 1e-4 (193 s at 1 ns and 197 s
   at 2 ns of CPU at tt), because the circuit's own edges limit it there.
   reltol 1e-3 halves it (94 s at 1 ns, 2.8 us). At reltol 1e-3 a 2 ns step
   moves the period by 0.044% against 1 ns at tt but by 0.116% at
   ss_n40C_1v62, with spacings off by up to 0.73 degree, so 1 ns is the
   largest step that moves the period by under 0.1% against half of it at
   every corner tried (0.5 ns against 1 ns: 0.007% at tt). The oscillator
   runs of the trim, drift and model benches use the same step: at tt
   their 2 ns period was 0.093% from the 1 ns one (model reference run,
   4.0720 against 4.0758 MHz). At 1 ns and reltol 1e-3 the period is within
   0.02% and each spacing within 0.18 degree of the reltol 1e-4 runs.
   The spacing mismatch sigma takes the mean of four cycles, which moved by
   at most 0.02 degree.

   EN now rises at 0.1 us and the run stops at 2.8 us. The slowest start-up
   is 1.58 us (ss_n40C_1v62), so four good cycles end by about 2.43 us. A
   longer start-up fails the measurement, which finds too few good cycles.

   The drawn-cell benches were cut the same way. ring_quadrature at 1 ns
   gave 0.0151 degree against 0.0165 at 0.5 ns and a ring frequency 0.008%
   apart, in 77 s of CPU, and the planted unshielded-track fault still read
   7.30 degree (``signoff sim signoff/gp_ring.toml ring_quadrature --corner
   tt_027C_1v80``, reltol 1e-4). latch_spacing at 0.2 ns gave 0.0171 degree
   against 0.0158 at 0.05 ns, in 31 s against 71 s.

   The macro's rows are judged in the order of the specification's limits,
   so the phases runs and their 30 samples, trim and drift start first, and
   the model and the flow run after them.

Earlier runs
   ``make test`` in a work tree (not a clean clone), 8 cores, took 32 min
   50 s and 229 CPU minutes at reltol 1e-4. A clean clone of 75d991a took
   41 min 40 s of real time and 258 CPU minutes, with SIGNOFF OPEN on the
   macro configuration (every failure on the pending list, the model and
   the search not built yet). The phases bench (34 runs) was the largest
   part.

Last clean-clone run
   ``bash .ci/run`` on a clean clone of commit 3b4ff22 with an empty HOME,
   8 cores, took 20 min 22 s of real time and 140 CPU minutes (8417 s
   user), with SIGNOFF PASS on all four configurations and nothing on the
   pending list. The macro's spec check took 1061 s and its three planted
   faults 117 s; gp_ring took 148 s for its row and 108 s for its fault,
   gp_latch_ring 72 s and gp_replica_bias 113 s. The stretch row
   spacing_sigma_stretch stays missed (0.658 degree against 0.4), and the
   stretch jitter is met (49.4 to 68.7 ps, model).

Final clean-clone run
   ``bash .ci/run`` on a clean clone of commit c1d02ab, after the search's
   repairs, with an empty HOME, 8 cores, took 26 min 0 s of real time and
   175 CPU minutes (10527 s user), with SIGNOFF PASS on all four
   configurations. The macro's spec check took 1306 s and its three
   planted faults 196 s. Every analog figure equals that of the run of
   3b4ff22, and the flow's slacks are 0.1578 and 0.1178 ns. The pending
   list holds the missed stretch spacing sigma and the open crossed-corner
   case, neither judged by a locked row. The same work took 20 min 22 s in
   the run of 3b4ff22, so the run time moves by several minutes from run to
   run on this machine.

First edges at ss_n40C_1v62
   In the phases waveforms of that run, PH4 falls 56 ns before PH0 rises in
   the first cycle at ss_n40C_1v62 (1.121 and 1.177 us), where the later
   pairs of complementary edges lie within 5 ns and at tt within 2.2 ns. The
   first latch leaves its held state slowly at the slow, cold corner, so PH0
   and PH4 are both low for 56 ns once. No row counts it, because both edges
   belong to the rotation and neither bounds a short pulse.
