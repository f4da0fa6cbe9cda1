Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. A second set of cases came from another reading of
the plan, and the changes made while building the first cut were reviewed
again. Each table gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it now. Figures are from schematic
runs of ``signoff sim signoff/gotphase.toml BENCH --corner NAME`` unless the
row says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A PMOS-loaded cell at VSW = 0.35 V never turns its loads on, so the
       stage gain is about 1.05 against the 1.41 that four stages need.
     - high
     - Input on PMOS (lvt), symmetric load on NMOS, swing referred to VSS.
     - ring_gain bench, row ring_stage_gain: stage gain at the crossing at
       code 31 is 4.82 (tt), 6.32 (ss_n40C_1v62), 4.30 (ss_125C_1v62) and
       3.42 (ff_n40C_1v98). phases rotation_ok is 1 at every corner.
   * - DR2
     - The first converter swings only from 1.0 to 1.8 V, so its inverter
       never toggles.
     - high
     - lvt PMOS pair with an NMOS mirror load.
     - d2s_levels bench, rows converter_swing, converter_clock_low and
       converter_clock_high: the pair output reaches 1.15 to 1.42 V and CK
       runs rail to rail at every corner.
   * - DR3
     - The first capacitor left out the parasitics, so the slow corners
       needed code 39 of 31.
     - high
     - Total node capacitance sized from block runs. The fast corner needed
       the bottom of the range, so typical now trims near code 19, not 14.
     - trim bench, row freq_trimmed: 3.974 MHz at code 19 (tt), 3.971 MHz
       at code 23 (ss_n40C_1v62), 3.991 MHz at code 26 (ss_125C_1v62) and
       4.006 MHz at code 1 (ff_n40C_1v98).
   * - DR4
     - RSW alone drifts the frequency 8.7% from -40 to 125 C, and a ring that
       steers only partly stops when hot.
     - high
     - Full switching, and a CTAT share of ISW (15%) that holds VREF within
       0.14% over temperature at typical.
     - drift bench, row temp_drift. VREF is flat, but the frequency is not
       (R1 below), so temp_drift is unmet and open.
   * - DR5
     - Releasing the start state at EN, at low gain, lets the kick decay
       before the ring can grow.
     - high
     - RDY releases the start state once the replica has settled.
     - phases bench, rows startup and bias_startup: start-up 0.86 to
       1.50 us and bias settling 0.73 to 1.50 us over the four corners. The
       ring envelope at ss_125C_1v62 has not been plotted.
   * - DR6
     - The ring's load capacitor in the replica puts the second pole near
       3 MHz, and 4.6 pF would be needed for 60 degrees.
     - high
     - The replica carries no load capacitor. A 1 pF dominant pole with a
       series resistor gives the margin with the VBL follower in the loop.
     - loop bench, row loop_stability: 82.9 (tt), 92.2 (ss_n40C_1v62),
       92.1 (ss_125C_1v62) and 68.6 degrees (ff_n40C_1v98). The trim search
       refuses a point whose VBL still moves more than 2 mV.
   * - DR7
     - A run cut short leaves passing cycles, and a failed measure leaves an
       old value as the phase margin.
     - medium
     - The measurement fails on a short, garbled or truncated file, and the
       loop bench prints no margin without a crossing.
     - tests/test_phases.py with the cases truncated, garbled, missing_edge,
       swapped and reversed.
   * - DR8
     - With EN low, IREF behind 10 MOhm floats to about 100 V and the
       converter inputs float.
     - medium
     - IREF is shunted by ENB, every tail is off, CK is held low.
     - enable_low bench, rows disabled_current and disabled_iref_pin: 9 nA
       and 8.2 mV at tt, 18 nA and 5.3 mV at ff_n40C_1v98, at most 74 nA and
       14 mV at any corner. VBL, the ring outputs and CK stay at VSS.
   * - DR9
     - The plan's bench times sum to about an hour of CPU.
     - medium
     - phases saves only its measured nodes, each search is one ngspice
       session, the fault aims at a one-corner row.
     - A whole CI run took 42 min and 285 CPU minutes on 8 cores, above
       the plan's estimate (doc/notes.rst, Run time).
   * - DR10
     - Five bits with every step under 2.5% reach about +-27%, not +-30%.
     - low
     - The reach is stated as measured. The step limit is kept.
     - bias bench, row trim_step: tail current from 4.40 to 7.49 uA (code 0
       to 31) at tt, largest step 2.27%. The model's trim_step_max_pct is
       not built yet.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the standard PMOS threshold of 1.15 V at ss and -40 C and both
       gates at 0.33 V at the crossing, the ring tail keeps only about
       0.04 V at 1.62 V.
     - high
     - Fixed. The ring pair and the replica input are lvt PMOS in their own
       wells. The tail keeps 0.39 V above saturation at the crossing at
       ss_n40C_1v62.
     - ring_gain bench prints tail_margin_v at every corner.
   * - C2
     - At ss_n40C_1v62 the CTAT cell can stay in its zero-current state.
       VREF then settles low, VBL settles to it, and bias_settle_us passes.
     - high
     - Fixed in the measurement. The phases bench saves VREF and the CTAT
       node, and bias_settle_us is printed only when VBL, VREF and the CTAT
       node have all settled and the CTAT node is above 0.1 V (the
       zero-current state sits at VSS). The CTAT cell starts at every corner.
     - tests/test_phases.py with the case ctat_dead; phases bias_startup at
       every corner.
   * - C3
     - The plan places each ring stage in its own quadrant, so a linear
       gradient makes alternate spacings long and short, and no extraction
       or mismatch run shows it.
     - medium
     - Not built yet. The layout must split the matched devices of the ring
       stages and of the latches into units of one orientation about a
       common centroid, with dummies, and match the interstage wires.
     - Open in signoff/pending with the layout.

Review of the changes made in the first cut
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At a fixed code the frequency moves 13% at tt and 28% at ff from -40
       to 125 C. VREF is flat, but the ring nodes never settle to it within a
       stage delay, because the long VBL device leaves a node time constant
       of about 20 ns against a delay of 15.6 ns. The delay then follows the
       lvt load conductance.
     - high
     - Open. A load whose replica-set DC point also sets the delay is
       needed, then the CTAT share must be tuned against frequency.
     - drift bench, row temp_drift, open in signoff/pending.
   * - R2
     - The drift bench changed the temperature with ``option temp`` after
       the circuit was read, which ngspice ignores after ``reset``, so
       temp_change_pct came out as 0.
     - high
     - Fixed. Each temperature runs in its own session with its own header,
       and a point that repeats the reference frequency exactly fails.
     - tests/test_drift.py; drift bench.
   * - R3
     - On the first capacitor the fast corner trimmed to code 0 at 4.18 MHz,
       4.5% high, because the ring's frequency follows ITAIL less than
       proportionally at the fast end.
     - medium
     - Fixed. The ring capacitor was lengthened from 1.43 to 1.75 um, which
       centres the trim range (ff_n40C_1v98 trims to code 1).
     - trim bench, row freq_trimmed at ff_n40C_1v98.
   * - R4
     - The replica loop settles in 1.55 us at ss_125C_1v62 with 24 dB of
       gain, so a trim point taken at 1.5 us saw VBL still moving 21 mV.
     - low
     - Fixed in the trim and drift benches, which measure from 2.3 us. The
       settling time is inside the 2.0 us limit.
     - phases bias_startup at ss_125C_1v62; trim prints each point's VBL
       drift.
