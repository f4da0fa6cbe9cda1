Design notes
============

These notes keep each design failure met while the macro was built, with its
cause and fix, and each attempt at a limit or target that was missed, with
its figure and run. A figure of a design failure comes from block runs of
the cell at the corner named, made while it was sized and not kept as
benches, unless the note names a bench. Every attempt names its run and
says whether it is from the schematic or the extracted core (gp_ring,
gp_replica_bias and gp_latch_ring drawn and extracted, capacitance only).
The design as built is described in the Design as built document, and the
results in the datasheet.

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

OTA output range at the trim ends
   With an ideal amplifier on VBL (a study deck on the extracted replica)
   the replica needs VBL from 0.29 V (ff_n40C_1v98_rc_high, code 0) to
   1.45 V (ss_125C_1v62, code 31), and 1.52 to 1.70 V at code 31 at the hot
   1.62 V crossed corners. The five-transistor OTA held VREP within 5 mV
   only above 0.58 to 0.64 V, so the ring did not start at code 0 at
   ss_n40C_1v62. The OTA is now symmetric: both pair drains sit on lvt PMOS
   diodes, and VBL is driven by a PMOS copy of one side against an NMOS copy
   of the other, which swings from about 0.15 V to 0.2 V under VDD. It keeps
   a single high-impedance node, so the 0.88 pF and 47 kOhm compensation
   still serves. A two-stage OTA would have needed Miller compensation of
   its own.

OTA pair degeneration
   A degenerated native pair (40 kOhm) gave 71.8 degrees at ff but doubled
   the loop's offsets, to +6.25 mV at ss_125C_1v62 code 16 and -6.3 mV at
   ss_n40C_1v62 code 0 (loop bench, extracted core). It was taken out.

RDY with VBL near 0.3 V
   The lvt VBL sense tripped at 0.49 V at ss_n40C_1v62, above the 0.43 V that
   code 0 needs there, so RDY never rose. A native w=4 l=4 device trips at
   0.14 to 0.33 V.

Start-up tail unit
   A third 1 uA tail unit speeds VBL until RDY. Switched by det, it took copy
   current from the detector as det fell, and RDY hung at its buffer's
   threshold (4 stray edges at ss_n40C_1v62, code_step bench). A set-reset
   latch in its place hung half set and drew 16 uA (schematic). The unit is
   now switched by an inverted RDY, and half of det's pull-up is cut off at
   RDY, so det keeps falling.

Loop bench at the code ends
   The loop bench judges the worst margin over codes 0, 16 and 31. At
   ss_n40C_1v62, code 31, the operating point failed and ngspice's transient
   fallback took EN = 0 from the time-zero value, which gave a disabled
   circuit. EN is now high at t = 0, and the transient disables the macro
   and enables it again at 0.5 us.

Long pull-ups against the tap rule
   Pull-ups at l=16 put a p-diffusion more than 15 um from an N-tap (LU.3).
   Each is drawn as two l=8 halves in series.

Code step bench at a 2 ns step
   At ff_n40C_1v98 the code_step bench scattered the spacings by about
   2 degrees (42.83 degrees at worst) at a 2 ns step. It steps at 1 ns, and
   the spacings lie from 44.34 to 45.47 degrees there.

RDY Schmitt stage
   With a plain inverter on det, RDY took about 360 ns from 10% to 50% of
   VDD at ss_n40C_1v62 and sat near 0.8 to 1.1 V for hundreds of
   nanoseconds (a copy of the phases bench that saves RDY, CK and Q,
   extracted core). The eight local RDY inverters then released at
   different levels: on mismatch samples at ss_n40C_1v62 a converter
   released CK0 while latch 0 still cleared Q0, the sense device pulled QB0
   low against the clear, and PH4 dipped for about 56 ns before PH0's first
   rise (stray edges on 18 of 30 seeds, phases bench). On the code_step bench
   RDY reached only 0.60 VDD in the first good cycle there. det now drives a
   Schmitt inverter, and two inverters follow it to drive RDY, which rises
   from 10% to 90% of VDD in 1.6 to 3.0 ns on the code_step bench (its step
   is 1 ns) and stays at 0.996 VDD or more after start-up at the four
   locked corners. None of six mismatch samples at ss_n40C_1v62 showed a
   stray edge (phases bench, commit 3ffad9a).

Schmitt trip point against the det low level
   det settles only as low as the OTA tail allows: 0.50 V at ss_n40C_1v62,
   0.46 V at ss_125C_1v62 and 0.42 V at ff_n40C_1v98. A standard-Vt
   Schmitt trigger tripped below 0.54 V at ss_n40C_1v62, so RDY never rose.
   An lvt pull-up (w=2) sets the falling trip point at 0.87, 1.03 and
   1.18 V at those corners. A diode under the NMOS stack did not help,
   because the pull-up was the limit, and it left the Schmitt's low output
   floating at 0.2 to 0.35 V.

RDY driver leakage while disabled
   The RDY driver's PMOS at w=4 l=0.15 raised the disabled current at ff,
   125 C and 1.98 V to 1.55 uA (row disabled_current_hot, limit 1 uA). At
   l=0.18 (w=4.8) it is 0.952 uA (enable_low, commit e51ea62), against
   0.53 uA before the Schmitt stage. The rest of the rise is probably the
   Schmitt's lvt pull-up, which is off but leaks while det is held high.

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

Trim step with mismatch (PMOS DAC)
   Units of w=1 l=2 had a mismatch sigma of 6.4%, and steps reached 2.94%.
   Narrow, long lvt units (w=0.5 l=8) brought the worst step in nine
   fixed-seed samples to 2.47%. The PMOS DAC was later replaced by NMOS
   units (Supply current below).

Bit switches (PMOS DAC)
   With lvt units the gate line sat at 1.1 to 1.4 V, which an NMOS pass gate
   can't pass, so the bits were switched at the unit sources by PMOS
   switches. The NMOS DAC switches its units' sources with NMOS switches,
   each driven through two inverters from its TRIM pin.

Supply ripple on the tail gate line
   Supply ripple drove a current through VBT's capacitance to VSS (about
   0.18 pF of tracks and gates in the ring and replica), which the 6 uA
   diode turned into gate-source ripple of 0.029 V/V at 1.3 MHz (tt,
   extracted core, ``signoff sim signoff/study/gotphase_study.toml
   ripple_ac``). The tail current moved 27%/V, against 3.7%/V static. A
   bypass to VDD would have needed about 20 pF for a factor of three at
   1.3 MHz. A PMOS capacitor (w=7 l=4) from VDD into the DAC's base cascode
   source now draws the same current out of the sink, and one of w=4 l=4 does
   so for VBP. The wire estimates of both lines sit to VDD. VBT's gate-source
   ripple is 0.005 at tt and 0.011 at ss_n40C_1v62.

DAC units of another geometry
   NMOS DAC units of w=0.5 l=5 on the w=4 l=4 IREF diode gave 4.73 to
   6.95 uA at code 16 over the corners (bias bench). The IREF diode and
   every copy of IREF are now built from the DAC's own unit (w=0.5 l=4.3).
   The tail current is (44 + code) / 100 of IREF, within 0.9% of the PMOS
   DAC at every corner.

Trim step with NMOS units
   Single-device bit units gave a worst step of 2.97% on 30 fixed seeds,
   with 10 above 2.5% (bias bench). Each bit unit is now two series pairs of
   the unit device, and the worst step is 2.40% with none above 2.5%.
   Cascodes narrower than 0.5 um per unit starved the units' drains (the tail
   current fell 6%).

VBT diode at a quarter of the tail current
   A 1:4 mirror would save about 4.5 uA, but it quadruples the line's
   impedance, and the .ac of that variant put VBT's gate-source ripple back
   at 0.020 (tt) and 0.040 (ss_n40C_1v62) at 1.3 MHz, no better than before
   the cancellation. It was not taken.

Power-up with EN high
   With EN high while VDD ramps, the CTAT cell never conducts, VREF carries
   only its IREF share and the outputs run far above 4 MHz at every code.
   The CTAT cell's kick and the RDY detector are set only while EN is low
   (D is cleared through the ENB switch), and with EN already high D charges
   with the supply. The macro starts from a rising edge of EN, and the
   datasheet's pins and operating conditions require EN low until VDD is
   within 1.62 to 1.98 V. No bench ramps the supply.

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
   series with the enable device) was weak, to set the threshold near 0.6 V.
   CK took about 13 ns to swing and reached VDD/2 about 12 ns after the input
   crossing, although the pair node crossed the NOR threshold 3.5 ns after it
   (a copy of d2s_spacing that saves the pair node, tt, schematic), so every
   device behind the pair turned into timing error across that edge. A trial
   set the threshold with a small NOR on the pair node followed by two
   inverters (attempt 8 of the spacing mismatch below, not adopted), and the
   two notes below come from it. The cell now keeps a single NOR with a
   stronger pull-up (w=1.68 l=0.5) and pull-down (w=4 l=0.25), so CK rises
   in 4.7 ns at tt (Attempts at missed limits, Spacing over mismatch).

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

Sharp clock edges at a 1 ns step
   A converter with a small sense NOR and two inverters on CK moved its delay
   by up to 0.5 ns from cycle to cycle in the phases bench. At nominal tt its
   spacings spread from 44.43 to 45.99 degrees, against 44.95 to 45.01
   degrees for the same cell at a 0.2 ns step. CK crossed from 0 to 0.97 V
   inside one 1 ns step, because the simulator does not shorten the step for
   a node this small. This is probably also why the trial of that output
   stage left the row's figure unchanged. The output therefore stays a single
   NOR on the pair node, whose current follows the pair node smoothly.

Overlap of the opposite clock
   With the degenerated mirror the opposite converter's CK falls 1.6 to
   2.2 ns after CK rises at ss_n40C_1v62, where the first cut let it fall
   7.3 ns before. A smaller mirror (w=0.7 l=1) restored a gap of 2.8 to
   4.0 ns, but it raised the tt sigma to 0.579 degree and was reverted.

Larger converter pair
   A 24 um2 pair lowered the nominal tt frequency by 9.1%, and by 7.9% with a
   cascode (gate on VSS) on the pair's drains. A cascode on the 12 um2 pair
   raised it by 1.6%, but added its own mismatch and 4.5 ns of delay in a
   study of one converter driven by the ring's own O0 waveform, so the pair
   keeps its 12 um2.

lvt pull-up in the output NOR
   An lvt pull-up drew 1.2 to 3.3 uA more per converter at tt (study of one
   converter), because the pair node's high level of about 1.3 V leaves it
   on. The pull-up stays standard-Vt.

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

Implant short of the tap ends
   Each row's nsdm and psdm ended 0.1 um past the ends of its tap strip,
   under the 0.125 um of nsd.5a and psd.5a, at 40 to 184 places in each
   drawn cell (tests/implant_enclosure.py on the GDS that layout/core.py of
   8b8c5c2 draws), and the cells' DRC runs did not report it. The implants
   now reach 0.15 um past the tap ends, and tests/test_layout.py counts no
   place in any cell. Magic extracts the same netlists of the three cells as
   from 8b8c5c2 (``signoff run ... --only pex``, compared byte for byte).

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
   1.9 to 2.2 us, so the search refused the point. The windows were moved
   to end at 2.3 and 3.0 us, and later to 1.9 and 2.7 us (Run time, Point
   window).

Drift bench at one temperature
   The drift bench changed the temperature with ``option temp`` in the same
   session, which ngspice does not apply after ``reset``, so every
   temperature point repeated the reference and temp_change_pct read 0. Each
   temperature now runs in its own session with the header's ``.temp``
   changed, and a point equal to the reference fails.

Drift bench between its temperatures
   The frequency peaks between the bench's three temperatures, which the
   temp_drift row does not see. The bench is unchanged; the datasheet's
   paragraph that names the drift rows says so.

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
   With a trial converter whose CK edge is sharp, the d2s_levels bench printed
   ck_duty_pct as -7.19e5 at tt, because its measure of the next rising
   edge starts at the first rising edge and found that same edge again.
   No row holds the duty cycle. The measure now starts from the falling
   edge.

Model
~~~~~

Ring runs from code 0
   The model's first ring runs were at the tail currents of codes 0 and 31.
   At ss_n40C_1v62 the ring never ran at code 0: VREF is 0.90 V there, and
   at 4.35 uA the replica stays 48 mV under VREF with VBL at the OTA's floor
   of 0.51 V, so RDY never rises and the clamps hold the ring (debug runs of
   the model's decks, extracted core). The ring runs start at code 8. The
   symmetric OTA now lets the ring run at code 0 there (OTA output range at
   the trim ends, above).

Tail current ahead of EN
   With the bench diode's current on from t = 0, the replica settled with
   VBL at VSS and the replica output at 0.22 V at ss_n40C_1v62 at codes 4
   and 8. The bias cell holds VBT at VDD while EN is low, so the bench
   current now rises with EN.

Jitter from the wrong noise figures
   The first noise run took the square root of ngspice's onoise_total, which
   is already an rms voltage, and then referred the converter's noise to a
   source common to both inputs, so the jitter came out at 2.9 ns and then
   22 ns (model bench at tt, extracted core). The stage noise is now divided
   by the slope as it stands, and the converter is driven and referred at its
   differential input over a band of 1/(2 d), with d its delay.

Supply current of the drawn tails
   The ring's supply current is 14% above that of a schematic tail copy
   (5.01 against 4.39 uA a tail, model ring run at tt, code 0). The drawn
   tail is two w=4 devices, which LVS merges, while the bias cell's VBT
   diode is one w=8 device of another model bin. The trim and RSW are
   centred on the extracted core, so the frequency rows hold, and the model
   takes the tail current from the ring's supply.

Frequency-lock search
~~~~~~~~~~~~~~~~~~~~~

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
   such as ``{TRIM, LOCKED}``, even when every bit is known, and the search
   bench reported hundreds of false unknown outputs. The benches now use the
   reduction XOR (``^{TRIM, LOCKED} === 1'bx``) or test bit by bit.

Icarus 12
   The machine also holds Icarus 12 in /usr/bin, which rejects ``break`` and
   a ``string`` argument to ``$fgets``. The table reader uses a while loop and
   a reg buffer, and both benches give the same results on Icarus 12 and 13.

Stopped ring read as a slow one
   A window whose gate never came back first counted as 0 edges, so a ring
   stopped at codes 24 to 31 drove the search to code 31, where LOCKED rose
   with no clock. Stopped windows now read as above or below 512 (Design as
   built, Repeated and stopped windows), a stopped code is never kept, and
   the bench never accepts a code at 0 Hz.

Late start
   A CK that started 8 us or more after the reset release shortened the
   first count, and the search locked 1.8 to 3.2% high on the typical table.
   The window is now repeated until the gate comes back by the third edge.

Pause across two windows
   With CK held low from 200 to 320 us, the CK side kept its synchronised
   gate high, its counter was never cleared and the next count added to the
   old one, so the search locked on code 12 (3.75% low). A window now opens
   only on a low returned flag.

Corner slack report in the flow
   The first report hook called ``report_worst_slack -corner``, which the
   OpenSTA inside this OpenROAD rejects (STA-0562). The hook now calls
   ``sta::worst_slack -corner``.

Stale final report in the flow
   After that failure the final report's log stayed in place, so a second
   ``make finish`` skipped the step and left the old report. The script
   empties ``build/flow`` before every run and reads figures only after
   every stage has passed.

Listed misses of the search
   The search assumes that the frequency rises with the code. Where one DAC
   step runs backwards near the target, it can end one or two codes from the
   best code. Two tables in tests/cases are kept as listed misses that the
   fll bench does not run, and tests/test_fll.py checks that the search
   bench reports each as one failure on the code given: fll_dip_miss (best
   15, the search ends on 16, 1.2% high) and fll_dip_two_codes (best 16, the
   search ends on 14, 0.90% low). A pause of CK that starts and ends inside
   one window is not seen, and the count is then short: with CK held low
   from 100 to 120 us on the typical table the search locks on code 17, a
   third listed miss.

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` runs signoff/crossed/gotphase_crossed.toml, which includes
the macro's configuration whole and adds thirteen corners: ss_n40C_1v98,
ff_125C_1v62, ff_125C_1v98, ss and ff with the passives crossed (rc_low,
rc_high), tt with high resistors and low capacitors and the reverse, and
sf and fs at -40 and 125 C at 1.62 V. The first run (cells before the fixes
below) missed four rows. Each failure, its cause and its fix:

Converter pair high level at fast and hot corners (converter_swing)
   With the pair's wells on the tail, the pair node reached only 0.981 V at
   ff_125C_1v62 and 0.931 V at fs_125C_1v62 (d2s_levels), because the lvt
   source-gate voltage is smallest with fast PMOS at 125 C. The wells now
   sit on VDD, and body effect lifts the node to 1.051 V at fs_125C_1v62
   and 1.095 V at ff_125C_1v62. The cost is tail headroom at cold: 0.098 V
   above saturation at ss_n40C_1v62 and 0.056 V at sf_n40C_1v62 (schematic
   operating point of one converter). The row converter_swing_hot keeps the
   case at ff_n40C_1v98 with the temperature and supply crossed.

Idle current at fast and hot corners (disabled_current)
   With EN low the macro drew 5.58 uA at ff_125C_1v98, 5.18 uA of it in the
   buffers' PMOS at l=0.15 (224 nA/um there against 8.2 nA/um at l=0.18).
   Both buffer PMOS are now l=0.18 and 1.25 times as wide, and the macro
   draws 0.502 uA there. The row disabled_current_hot keeps the case.

Latch ring bench window
   The latch_ring bench voided at three slow crossings, because the search
   for the last output's next rise ran past the 4.0 us stop. The bench now
   stops at 4.1 us.

Stray edges at ff_125C_1v98 (no_stray_edges)
   Every PH output toggled four times within 35 ns of RDY, because under the
   start clamps every converter's pair node sat at its output threshold and
   all four clocks rose together. With the two cell fixes above the phases
   bench gives no stray edge at any crossing, but the hand-off at RDY still
   rests on where a converter with equal inputs settles.

Loop margin with the higher swing
   With RSW at 322 um the replica loop kept 54.7 degrees at
   tt_027C_1v80_rhigh_clow and 58.6 at fs_n40C_1v62 with the 0.5 pF MIM
   capacitor. At 0.8 pF it keeps 63.4 and 67.4 degrees (loop bench, extracted
   core).

Replica loop at its floor at ff_n40C_1v98_rc_high
   The loop gain was 9.3 dB and VREP sat 11.1 mV under VREF at code 16
   (loop bench, extracted core), because high resistors raise VREF, the fast
   native load then needs VBL near 0.58 V, and the OTA's output device
   leaves saturation there. The ring still ran in rotation. With the
   symmetric OTA VREP sits 3.96 mV under VREF there at code 0 (code_step
   bench, extracted core).

In the second run (``make crossed`` on the design of commit c1d02ab,
extracted core, no mismatch samples) every row held at every crossing
except the replica's floor above. The whole macro at code 16 ran in
rotation with no stray edge at 3.73 to 4.42 MHz, and the trim search found
codes 17 to 26 at the four crossings farthest from 4 MHz.

In the third run (the symmetric OTA of commit e296140, ``signoff sim
signoff/crossed/gotphase_crossed.toml`` with the benches named, extracted
core), the trim step held 2.05 to 2.29% at all thirteen crossings (bias).
The loop's worst margin over codes 0, 16 and 31 was 61.5 to 80.2 degrees at
eleven crossings, and ff_125C_1v62 and ss_125C_1v62_rc_low gave no
crossing at code 31, because VBL sat at the supply with VREP 33.9 and
48.9 mV over VREF. code_step ran at ten crossings with no stray edge, with
rotation and with every spacing from 44.3 to 45.5 degrees, but VREP sat
20.0, 17.2, 34.0 and 48.9 mV over VREF at code 31 at fs_125C_1v62,
sf_125C_1v62, ff_125C_1v62 and ss_125C_1v62_rc_low (Regulation at code 31,
below), and RDY reached only 0.623 VDD in the first good cycle at
sf_n40C_1v62. code_step at ss_n40C_1v98, ss_n40C_1v62_rc_low and
tt_027C_1v80_rlow_chigh, the other block benches, phases and trim were not
run at the crossed corners in the third run.

Attempts at missed limits
-------------------------

Temperature drift (temp_drift, limit 6%)
   The first cut gave 12.5% at tt, 3.9% at ss and 28.1% at ff on the drift
   bench (schematic), because the ring nodes did not settle to VREF within a
   stage delay. The load study (``make loadstudy``, schematic) showed a
   native 8+2 load stack at about 2% where the first cut's lvt load gave up
   to 10.7%. Each attempt is on the drift bench at tt, ss_125C_1v62 and
   ff_n40C_1v98 at code 16 unless noted:

   1. Native 8+2 stack alone: 16.2, 15.8 and 18.3% (load study).
   2. Pair at w=16 l=1.7 in wells on VDD: 14.6% at tt.
   3. CTAT share of 38%: 8.9% at tt, out of regulation at 125 C.
   4. Native-input OTA: 2.09, 1.83 and 1.26%.
   5. Stack 7+2: 1.56, 1.53 and 0.34% (schematic with a planned MOS
      capacitor).
   6. Drawn core, track in place of the MOS capacitor: 5.43, 4.70 and 4.77%
      (``signoff run``, extracted core).
   7. Five trials with the wells off VDD and the CTAT share tuned again on
      the drawn core (``signoff sim signoff/gotphase.toml drift``, extracted
      core): from 8.45% down to 1.45%, with the fast corner's result moving
      as the converter wells moved.
   8. Seven CTAT units and 24 IREF units (about 52%), RSW l=322 um: 1.60,
      2.44 and 1.86% (extracted core). This is the design as built.

Supply drift (supply_drift, limit 4%)
   The first cut met the row with 0.04 to 0.13%. With the ring pair wells on
   VDD the drawn core gave 4.44, 4.38 and 4.49% at tt, ss_125C_1v62 and
   ff_n40C_1v98 (``signoff run``, extracted core), and 4.27 to 4.33% with
   RSW at 287 um. A study on the extracted netlist found 3.7 of the 4.55% in
   the pair's gate-to-well capacitance (design failure "Supply sensitivity
   with the wells on VDD"). With the wells on the standard-Vt follower the
   drift is 1.40, 1.35 and 1.53% (design as built, drift bench, extracted
   core). ``signoff sim signoff/study/gotphase_study.toml wellstudy`` prints
   the change with the ring wells on VW (1.39%) and on VDD (5.00%).

Spacing mismatch (spacing_sigma, limit 0.8 degree, stretch 0.4 degree)
   Every figure is the sigma of a spacing in output degrees over fixed-seed
   samples at tt, code 16. The first findings:

   1. Seven samples of the phases bench gave 0.96 degree, and the PH0 to PH1
      spacing followed the CK0 to CK90 spacing within 0.05 degree, so the
      latch ring and the buffers add little (schematic).
   2. Three converter mirror and pair sizings on the oscillator with its
      converters, nine seeds: 0.64 to 0.76 degree against 0.59 for the first
      cut. The larger devices loaded O0 and O2.
   3. A breakdown with mismatch in one group of devices at a time (seeds 1
      to 8) gave 0.42 degree from the converter pairs, 0.40 from their
      mirrors, 0.19 from their inverters and 0.36 from the ring pairs.
   4. A standard-Vt pair with a degenerated mirror gave 0.52 degree on 16
      seeds but had no tail headroom at ss_n40C_1v62, so it was not used.
   5. The ring pairs grew to w=16 l=1.7, and the ring's share fell from 0.418
      to 0.327 degree on ten seeds (schematic).
   6. Converters with a polarity swap, lvt mirrors with degeneration, a
      resistor-loaded preamplifier or 5 uA tails (trials C1, D1, S1, D5, D6,
      T3, T4 on the bench d2s_spacing, 30 seeds) reached 0.428 degree on
      their own, but D6 gave 0.840 degree against 0.747 for the first cut on
      16 seeds of ck_spacing, because the converter's mismatch acts through
      its load on the ring as well as through its offset.
   7. A split on a copy of ck_spacing (seeds 1 to 15, extracted core) gave
      0.245 degree for the ring part and 0.715 for the converter part against
      a total of 0.699. A sense inverter with a strong NOR cut the
      converter part to 0.424 degree. Larger pairs (18 and 36 um2) lowered
      the ring frequency 6.4 and 21.5%, and slower mirrors added delay
      mismatch.
   8. The sense NOR with two inverters gave 0.739 degree on the
       30 seeds of the row (``signoff sim signoff/gotphase.toml phases
       --corner tt_027C_1v80 --samples 30``, extracted core) against 0.738
       for the first cut, so it was not adopted.
   9. The design as built (ring wells on VW, converter wells on VDD, CTAT
       share about 52%, RSW l=322 um) gives 0.642 degree on the same 30
       seeds at reltol 1e-4, and 0.658 degree in the clean-clone run of
       c1d02ab at reltol 1e-3.

   The kit's mismatch models vary only the threshold, with matching
   constants of 10.89 mV um for lvt PMOS and 5.86 mV um for standard PMOS.
   The converter's lvt pair of 12 um2 therefore has an offset sigma of
   4.4 mV, which over the ring's 21 mV/ns at the crossing is about 0.41
   degree, a floor for any lvt pair of that area.

Spacing over mismatch (row spacing_mismatch, targets 0.5 and 0.55 degree)
   The targets hold the PH0 to PH1 sigma over 30 fixed seeds to 0.5 degree
   at tt_027C_1v80 and 0.55 degree at ss_n40C_1v62, with every spacing of
   every seed inside 42.5 to 47.5 degrees. The split bench (``split`` in the
   study configuration, ``make split``) is the phases testbench with the O0
   and O2 ring crossings, the four clocks and the latch outputs saved. Its
   post script times each PH rising edge back through its latch output and
   clock to the crossing that started it, over the same four PH0 cycles as
   the phases bench, and writes the spacing as a ring part (the O0 to O2
   crossing interval), a converter part (the CK90 delay from its crossing
   less the CK0 delay from its crossing) and a latch-and-buffer part (the
   PH1 delay from CK90 less the PH0 delay from CK0), in output degrees, so
   that the three add up to the spacing exactly. On every seed its spacing
   equals spacing01_deg of the phases bench.

   ===========================  ==========  ==========  ==========  ==========
   Sigma over 30 seeds (deg)    tt, before  tt, after   ss, before  ss, after
   ===========================  ==========  ==========  ==========  ==========
   PH0 to PH1 spacing           0.658       0.427       0.980       0.638
   ring part                    0.282       0.283       0.282       0.274
   converter part               0.570       0.306       0.699       0.324
   latch-and-buffer part        0.293       0.203       0.564       0.418
   latch alone                  0.268       0.169       0.502       0.391
   buffer alone                 0.113       0.112       0.230       0.215
   largest spacing error        2.165       1.356       3.353       1.936
   samples outside 42.5-47.5    0           0           4           0
   ===========================  ==========  ==========  ==========  ==========

   "Before" is ``make split`` on commit 859102a, "after" is ``signoff sim
   signoff/study/gotphase_study.toml split --corner
   tt_027C_1v80,ss_n40C_1v62 --samples 30 -j 3`` on commit fb4a6e9, both
   on the extracted core with the other cells schematic. The covariances
   between the parts are under 0.08 deg2, so the parts are close to
   independent. Each converter took 11.65 ns from its crossing to CK with a
   sigma of 0.34 ns at tt, and 16.1 ns with 0.44 ns at ss. A study of one
   schematic converter driven by the ring's own O0 waveform, with each
   device's threshold moved by 5 mV and the kit's matching constants, gave a
   delay sigma of 184 ps from the pair, 170 ps from the mirror and 116 ps
   from the NOR pull-up at tt (275 ps at ss, where the pull-up turns on near
   its threshold while CK rises over 16 ns). It predicts a converter part
   of 0.564 degree against the 0.570 measured.

   1. The mirror degenerated by about 93 kOhm (res_high_po w=0.35 l=100) in
      each source and the output NOR made stronger (pull-up w=1.68 l=0.5,
      pull-down w=4 l=0.25), so CK rises in 4.7 ns at tt against 11.6 ns:
      0.427 degree at tt and 0.638 degree at ss_n40C_1v62, largest errors
      1.36 and 1.94 degrees, no sample outside (``signoff sim
      signoff/gotphase.toml phases --samples 30`` on commits d5395d5 and
      62f914d, which hold the devices of fb4a6e9, extracted core). Adopted.
      At nominal the output moved +0.35, +2.6, -1.7 and +1.9% at
      tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98, and the
      macro's supply current fell by 1.4 uA at tt.
   2. Attempt 1 with the mirror at w=0.7 l=1, so that each clock falls
      before the next one rises: 0.579 degree at tt (commit f5f4151).
      Reverted.

   3. The latch ring with a sense pair at w=3 (foot w=6) and pull-ups and
      clears at w=0.84: the latch delay at ss_n40C_1v62 fell from about 7.5
      to 3.8 ns and the latch-and-buffer part from 0.418 to 0.331 degree,
      with a sigma of 0.571 degree on the 28 seeds that gave a clean figure
      (split bench, 30 seeds at ss, commit 2b56dcf). Sample 16 gave no
      crossing, and sample 20 ran its ring at 3.395 MHz with a ring part of
      71 degrees, which was not explained. The macro drew 102.5 uA at tt
      against about 97 uA. Reverted.
   4. Each latch keeping its state on two local nodes and driving Q and QB
      through an inverter each: 9 stray edges and 122 uA at tt, and lost
      cycles at ss_n40C_1v62 (phases bench, commit 6da4660). The core
      drawing runs every net as a full-length track, so each local node
      carried about 172 fF against 66 fF on Q, and the sense node shared
      its charge with the high local node. With pull-ups at w=1.26 and a
      sense pair at w=3 it still gave 4 stray edges at ss and drew 131 uA at
      tt. Local nodes can only help if they are drawn locally. Reverted.

   5. The whole design as merged (the converter of attempt 1 with the NMOS
      DAC, the ripple cancellation, the symmetric OTA and the RDY Schmitt
      stage, commit 3c94a98): 0.674 degree at tt, largest error 1.90 degrees,
      no sample outside (the clean-clone CI run's 30 samples), and 0.866
      degree at ss_n40C_1v62 on the 29 samples that gave a figure, with
      sample 7 holding PH4 to PH5 at 42.49 to 42.69 degrees, so that the
      measurement found too few good cycles (``make mismatch``, its first
      corner). The samples draw their mismatch in netlist order, and the
      merged cells hold more devices ahead of the converters, so the same
      seeds no longer give the same devices. That alone should move a
      30-sample sigma by about 13%, not by half, and the cause was not found
      in this revision.

   The tt target was met on the converter's own branch and is missed on the
   merged design, and the ss target is missed. At ss_n40C_1v62 the latch
   and buffer parts (0.39 and 0.22 degree) are now larger than the converter
   part, and even an ideal converter would leave about 0.5 degree there.
   Per seed they do not follow the first cut's values, so they depend on the
   clock edges as well as on the latch ring's own devices: the latch's Q
   rises through a minimum PMOS that charges about 81 fF of drawn track. The
   stretch row (0.4 degree at tt) is not reached.

   ``make mismatch`` was run once at the end on commit 3c94a98. It finished
   ss_n40C_1v62 (0.866 degree on 29 samples, largest error 2.43 degrees on
   those, sample 7 without a figure as above, no stray edge on any sample)
   and was stopped before ss_125C_1v62 and ff_n40C_1v98 to leave the
   machine to the clean-clone CI run, so those two corners have no figure
   from this revision.

Regulation at code 31 (row code_step_regulation, at most 5 mV)
   Every code from 0 to 31 must keep VREP within 5 mV of VREF at every
   corner. The low end is met: code 0 runs at every locked corner, with VREP
   3.0 mV under VREF at ss_n40C_1v62. At the top end VBL must reach 1.445 V
   at ss_125C_1v62 and code 31, and 1.52 to 1.70 V at the hot 1.62 V crossed
   corners (study deck on the extracted replica), while an OTA supplied from
   1.62 V drives it to about 0.2 V under VDD. The attempts, each at
   ss_125C_1v62 and code 31, extracted core:

   1. The five-transistor OTA with the 7+2 load stack: VREP about 13 mV over
      VREF (design failure "VBL at the top of the OTA range at
      ss_125C_1v62").
   2. The symmetric OTA with an output PMOS of w=8 l=2 against an NMOS of
      w=2 l=4: 10.4 mV at VBL 1.418 V (loop bench), but the phases bench
      then found only three good cycles at that corner.
   3. The symmetric OTA as built (commit e296140): 11.4 mV on the code_step
      bench and 10.8 mV at the loop bench's operating point.

   The row stays open. No amplifier on VBL can remove it, because the load
   needs VBL at or above the supply. A stronger VBL device in the ring's
   load stack, a weaker diode share, or less tilt of VREF with temperature
   would narrow the range, and each moves the frequency law and the
   temperature drift that the CTAT share was tuned against.

Supply ripple (row supply_ripple, at most 0.5%, target 0.3%)
   The supply_ripple bench runs the macro at tt and code 16 with 50 mV of
   supply sine at 2.24 MHz, the worst frequency from 0.3 to 3 MHz of the
   ripple study weighted by the PH0 period's averaging, through 1 Ohm and
   2 nH. Each attempt is ``signoff sim signoff/gotphase.toml supply_ripple
   --corner tt_027C_1v80 --samples 0`` on the extracted core:

   1. The cells before the fix: 1.143%, spacings 44.03 to 46.01 degrees
      (2.387% at ss_n40C_1v62 and 1.3 MHz).
   2. Cancelling capacitors into the bias lines' sinks and the NMOS DAC
      (commit 1cef684): 0.756%, spacings 44.28 to 45.69 degrees. 0.773% at
      a 0.5 ns step. A probed copy of the run split the rest: the converter
      delay moved by +-0.67 ns, and with the converters' output stage on a
      quiet supply the same run gave 0.127%. The pair node swings relative
      to VSS while the output NOR takes its threshold from VDD.
   3. The converter with a degenerated mirror and a stronger NOR, whose
      faster CK edge spends less time near the threshold (commit 230f125):
      0.549%, spacings 44.50 to 45.60 degrees.
   4. A converter output referred to VSS: an NMOS sense device (w=2 l=1)
      against one VBP unit, then a skewed inverter and a CK driver (commit
      f390ba9): 0.275% (0.251% at a 0.5 ns step), spacings 44.72 to 45.24
      degrees. The sense node rose on the unit's 1 uA for about 7 ns before
      the inverter switched, so the unit's current and the inverter's
      threshold turned into timing: the spacing sigma over 30 seeds at tt
      rose to 0.604 degree against 0.427, and the macro drew 2.8 uA more.
      Reverted.

   The row stays open at 0.549%. An output stage referred to VSS must fire
   on its transistor-driven edge rather than on the current-source ramp,
   for example with the pair's gates swapped so that CK rises as the pair
   node rises. ``make ripple`` at ss_n40C_1v62 on commit 4088318 gave 0.62
   to 2.12% from 0.3 to 3 MHz, with the spacing at 42.17 to 47.79 degrees
   at 3 MHz, outside the spacing limit.

Run time
--------

Step and tolerance of the macro benches
   The macro benches run at ngspice's own reltol of 1e-3 with a 1 ns step,
   EN at 0.1 us and a 2.8 us stop. At tt the period is within 0.02% and each
   spacing within 0.18 degree of reltol 1e-4 runs, in half the CPU time
   (94 s against 193 s). A 2 ns step moved the period 0.116% and the
   spacings up to 0.73 degree at ss_n40C_1v62, so 1 ns is the largest step
   that moves the period by under 0.1% against half of it at every corner
   tried, and 0.5 ns moves it 0.007% at tt (copies of tb/phases.sp and
   signoff/gotphase.toml, ``signoff sim ... phases --samples 0``, extracted
   core). ring_quadrature steps at 1 ns (0.0151 against 0.0165 degree at
   0.5 ns) and latch_spacing at 0.2 ns (0.0171 against 0.0158 degree at
   0.05 ns). The slowest start-up is 1.58 us, so four good cycles end by
   about 2.43 us.

Trim search
   The trim and drift benches search from code 16. The first estimate comes
   from the tail current law (ITAIL = (44 + code) x 100 nA, frequency taken
   as proportional), and later ones from the last two points, because the
   curve is sub-linear at the fast end. Each new code lies strictly between
   the nearest codes measured below and above 4.00 MHz, so the search stops
   once two adjacent codes bracket the target and keeps the nearer one, the
   lower on a tie. A range end is kept when the target lies beyond it. A
   point without a frequency or with VBL unsettled stops the search and
   fails the bench, and so does a search that has not bracketed the target
   after eight points. It found the same codes as the binary search at all
   four corners in three or four points instead of seven (trim bench,
   extracted core, commits 34ac9f8 and f395db6). The drift bench takes its
   reference frequency from the search's point at the best code instead of
   measuring it again. A first search that stepped one code at a time from
   the law's estimate needed nine points on a square-root curve, so later
   estimates use the secant.

Point window
   With the five-transistor OTA each trim and drift point could measure from
   1.9 us and stop at 2.7 us, with VBL allowed to move 2 mV between 1.6 to
   1.9 us and 2.4 to 2.7 us: VBL settled slowest at ff, 125 C and 1.8 V
   (0.53 mV at code 9, drift bench, extracted core). Behind the symmetric
   OTA, which drops its start-up tail unit at RDY, VBL still moved 2.41 mV
   at ss_125C_1v62 and code 16 between those windows, and the trim bench
   failed there (``signoff sim signoff/gotphase.toml trim``, commit
   ba10c77). Each point now measures from 2.3 us and stops at 3.1 us, which
   leaves room for five ring crossings down to 3.125 MHz.

Trim and drift run time
   With the search and the shorter points, the trim bench took 196 to 226
   CPU seconds a corner against 308 to 455, and the drift bench 235 to 271
   against 533 to 558, with the same codes, the same trimmed frequencies
   and drift figures within 0.005 points (``signoff sim
   signoff/gotphase.toml trim`` and ``drift --samples 0``, one corner a
   run, under ``/usr/bin/time -v``, extracted core). The seven runs of a CI
   run fell from 51.7 to 26.7 CPU minutes with the 1.9 to 2.7 us window,
   of which the later window gives back about a tenth.

Clean-clone run of 3c94a98
   ``bash .ci/run`` on a clean clone of commit 3c94a98 with an empty HOME,
   8 cores, ended with exit status 0: SIGNOFF OPEN on gotphase.toml (37 of
   39 rows met, the two missed rows supply_ripple and code_step_regulation
   on the pending list, its three planted faults caught) and SIGNOFF PASS
   on gp_ring (with its fault), gp_latch_ring and gp_replica_bias. It took
   46 min 7 s of real time and 243 CPU minutes (14591 s user), over the
   aims of 30 minutes and 200 CPU minutes. A ``make mismatch`` run on three
   more cores shared the machine for most of it, so the real time is not
   representative, but the CPU time is: the new rows cost about 23 CPU
   minutes for code_step (four runs of two macros, 5.7 CPU minutes each
   when run alone), 4 for supply_ripple and about 15 for the loop bench's
   three codes, while the later point window gave back part of the trim
   and drift saving. The macro's spec check took 2520 s and its faults
   191 s. The CPU time of each bench was not separated in this run,
   because the shared machine made the run times of single benches
   meaningless.

Clean-clone runs of a10d694 and e963805
   ``bash .ci/run`` on a clean clone with an empty HOME, 8 cores, with no
   other run on the machine, ended with exit status 0 on both commits, which
   change only documents after 51e865d: 170 unit tests passed, SIGNOFF OPEN
   on gotphase.toml (37 of 39 rows met, the missed rows supply_ripple at
   0.575% and code_step_regulation at 10.054 mV on the pending list, its
   three planted faults caught) and SIGNOFF PASS on gp_ring (with its
   fault), gp_latch_ring and gp_replica_bias. The run of a10d694 took 39 min
   27 s of real time and 248 CPU minutes (14743 s user, 124 s system), still
   over the aims of 30 minutes and 200 CPU minutes; the run of e963805 was
   not timed. ``make sim`` on the clean clone of a10d694 gave 4.0734 MHz,
   spacings 44.92 to 45.10 degrees and 98.377 uA at tt.

Clean-clone runs of 1883204
   ``bash .ci/run`` on two clean clones of 1883204 with an empty HOME, 8
   cores, with no other run on the machine, ended with exit status 0: 172
   unit tests passed, SIGNOFF OPEN on gotphase.toml (37 of 39 rows met, the
   missed rows supply_ripple at 0.575% and code_step_regulation at 10.054
   mV on the pending list, its three planted faults caught) and SIGNOFF
   PASS on gp_ring (with its fault), gp_latch_ring and gp_replica_bias. The
   first clone had no locked files beside it, so its lock check was not
   applicable; the second compared them and passed. The runs took 14 min
   11 s and 15 min 9 s of real time and 88 and 92 CPU minutes (5271 s and
   5502 s user), within the aims of 30 minutes and 200 CPU minutes, where
   the run of a10d694, with the same benches and the same figures, took 248
   CPU minutes. The cause of the difference is not known. ``make sim`` on a
   clean clone of 1883204 gave 4.0734 MHz, spacings 44.92 to 45.102 degrees
   and 98.377 uA at tt, and wrote doc/phases.png unchanged.

Earlier clean-clone runs
   ``bash .ci/run`` on a clean clone with an empty HOME, 8 cores: 42 min 8 s
   and 285 CPU minutes with the first cut at reltol 1e-4, 41 min 40 s and
   258 CPU minutes on 75d991a, 20 min 22 s and 140 CPU minutes on 3b4ff22,
   and 26 min 0 s and 175 CPU minutes on c1d02ab (SIGNOFF PASS on all four
   configurations). The run time moves by several minutes from run to run
   on this machine.
