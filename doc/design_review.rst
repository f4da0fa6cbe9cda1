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
       the plan's estimate (Design notes, Run time).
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
       wells, held on VW a little above the tails. The tail keeps 0.20 V
       above saturation at the crossing at ss_n40C_1v62 (``signoff sim ...
       ring_gain``, extracted core, RSW at 318 um).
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
     - Fixed in the layout. layout/core.py splits the matched devices of
       the ring stages and of the latches into units of one orientation,
       ordered 0 1 2 3 3 2 1 0 with a dummy unit at each end, and runs every
       interstage net as a shielded full-length track.
     - No row can see a gradient (S5). The drawn cells pass DRC and LVS in
       their own configurations (gp_ring, gp_latch_ring, gp_replica_bias).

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
     - Fixed. The load is a native NMOS stack, linear over the swing, the
       pair wells sit on VW, and the CTAT share (about 52%) is tuned
       against frequency (Design notes, Attempts at missed limits).
     - drift bench, row temp_drift at tt, ss and ff.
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

Review of the second revision
-----------------------------

The second revision of the plan was reviewed again by reading and hand
calculation after the first cut. Its findings are numbered S1 to S5, and F1
came from the first cut's own waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A native symmetric load of one W = 1 um device puts VBL above VDD at
       L = 25 um and under the follower's reach at L = 8 um, so the loop
       opens and RDY may never rise.
     - high
     - The load is a native stack of l=7 and l=2 in series on each side,
       and the OTA has a native NMOS pair and an lvt PMOS mirror that drives
       VBL directly, with no follower. RDY senses VBL from VSS.
     - ``make loadstudy`` prints the OTA tail, VBL, the regulation error and
       the RDY time at codes 0 and 31 at the three extreme corners (VBL
       0.58 to 1.47 V, RDY 0.36 to 0.72 us, schematic). phases rows startup
       and bias_startup at every corner.
   * - S2
     - A res_high_po shunt beside the lvt load leaves most of the current in
       the curved device.
     - medium
     - Confirmed by the load study: the native 16+2 pair with a shunt
       drifted 4.2 to 7.6% against 1.4 to 2.3% for the native pair alone,
       and at ss_125C_1v62, code 31, RDY never rose. No shunt is used.
     - ``make loadstudy`` drift table (Design notes, Temperature drift); drift bench, row
       temp_drift.
   * - S3
     - The converter's offset over the ring's crossing slope moves each CK
       edge by about 0.23 ns, and converter speed does not touch it.
     - medium
     - Open in part. The ring pairs grew 2.5 times in area. Six converter
       designs were tried (degenerated mirrors, a preamplifier, more
       current), and none improved the spacing in the ring, because the
       converter's mismatch also acts through its load on the ring. The
       converter keeps its first-cut sizes.
     - phases row spacing_sigma on 30 samples; the d2s_spacing and
       ck_spacing study benches, recorded in the Design notes.
   * - S4
     - Unshielded full-length ring tracks couple to their neighbours, the
       end tracks lack one, and the extracted core runs 12 to 31% slower.
     - medium
     - Every ring, clock and latch track and every per-stage net runs
       between VSS shields, and every riser crosses the same tracks. Each
       ring net extracts at about 101 fF, all eight within 0.05 fF. That
       track now replaces the MOS capacitor on each ring output, and RSW
       centres the trim on the extracted core.
     - gp_ring configuration, row ring_quadrature on the extracted ring at
       every corner; trim rows freq_trimmed and trim_window and phases row
       spacing on the extracted core at every corner.
   * - S5
     - A layout fault that breaks the common centroid moves no figure.
     - medium
     - The planted layout fault leaves the tracks of O3P and O3N without
       their shields, which extraction sees.
     - The [[fault]] entry of the gp_ring configuration,
       tests/faults/unshielded_ring_track.patch, caught by ring_quadrature
       at every corner.

Found in the first cut's waveforms
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At enable all four ring outputs sit at VSS, every converter puts CK
       high, and the latch ring runs free at about 275 MHz for about 180 ns
       on every PH output. While disabled, Q and QB of every latch float
       high.
     - high
     - The clocks are held low until RDY, and each latch holds Q low and QB
       high while RDY is low, which is the rotation state before CK0 rises.
       PH0 to PH3 sit at VSS and PH4 to PH7 at VDD while disabled and until
       the first PH0 edge.
     - phases row no_stray_edges (PH edges bounding a pulse shorter than a
       quarter period, from enable on) at every corner, 776 on the first
       cut and 0 now; enable_low rows disabled_phases_low and
       disabled_phases_high; tests/test_phases.py with the case
       glitch_start.

Review of the frequency-lock search and the model as built
----------------------------------------------------------

The search and the model were reviewed as built (Design as built, sections
Frequency-lock search and Model) against the specification and the plan.
Each case was run in Icarus around the oscillator model. No fault was shown
in the model's arithmetic, its readers or the flow's constraints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With PH0 stopped at every code, or at codes 24 to 31 only, a window
       whose gate never came back read as 0 edges, below 512, so the search
       climbed to code 31 and raised LOCKED there with no clock. The bench
       passed the all-stopped case, because every code was equally far from
       512.
     - high
     - A stopped window reads as above 512 when a lower code has counted
       edges and as below 512 otherwise. A stopped code is never kept, and
       a search that would end on one stops with LOCKED low. The bench never
       accepts a code of 0 Hz and expects no LOCKED when no code runs.
     - fll bench cases fll_dead (no LOCKED) and fll_stopped_high (code 23),
       row logic_bench.
   * - L2
     - PH0 starting 8 us or more after RESETN is released shortened the
       first count, and the search locked on code 16 or 17 instead of 15 at
       typical (+1.8 to +3.2%).
     - medium
     - A window counts only when the gate is back from the CK domain by the
       third REFCLK edge after it opens. Otherwise it is repeated at the
       same code, up to 16 times, after which it is stopped.
     - fll bench runs of the typical table with CK starting 12 us and 50 us
       after release (code 15), row logic_bench.
   * - L3
     - PH0 held low from 200 to 320 us left the CK side's gate high across
       two windows, so the counter was never cleared, and the search locked
       on code 12 (-3.75%).
     - medium
     - A window opens only when the returned gate is low, at least four
       periods after it fell, so the counter clears at every opening.
     - fll bench run of the typical table with CK held low from 200 to
       320 us (code 15), row logic_bench.
   * - L4
     - A backward DAC step ends the search two codes from the best code
       (counts 507 at 14, 518 at 15 and 513 at 16 end on 14, -0.90%), where
       the documents said one.
     - low
     - None in the logic, because the error stays within half a step plus
       half the backward step. The documents now say one or two codes.
     - tests/cases/fll_dip_two_codes.txt, a listed miss that the fll bench
       does not run, pinned by tests/test_fll.py.
   * - L5
     - Found while repairing L3: a CK pause that starts and ends inside one
       window is not seen. CK held low from 100 to 120 us gives code 16 a
       count of 440 instead of 521, and the search locks on 17.
     - low
     - None. A ring that stops and restarts on its own within 128 us is not
       a state that the macro reaches with EN high. The limit is written in
       the Design notes.
     - A listed miss pinned by tests/test_fll.py.

Found in the macro as built, and the review of the third revision
-----------------------------------------------------------------

The macro as built met every locked row. It was then run where the rows do
not look (30 fixed seeds at every corner, code steps, supply steps and
ripple), which gave M1 to M5, and a supply ramp with EN high gave M6. The
third revision of the plan that answers M1 to M5 was reviewed by reading
and hand calculation, which gave T1 to T5. The figures of the test column
are from the extracted core with the other cells schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With mismatch at ss_n40C_1v62 the PH0 to PH1 sigma is 0.99 degree
       and 4 of 30 fixed seeds put a spacing outside 42.5 to 47.5 degrees
       (worst 3.35). No locked row sees it.
     - high
     - The row was split into ring, converter and latch-and-buffer parts
       (T1). The converter's mirror is degenerated and its output NOR made
       stronger, which halves the converter part.
     - Row spacing_mismatch (largest spacing error on the 30 samples at
       tt) and ``make mismatch`` at ss_n40C_1v62, ss_125C_1v62 and
       ff_n40C_1v98 (Design notes, Spacing over mismatch). 30-seed sigma
       0.674 degree at tt (clean-clone run of 3c94a98) and 0.866 at
       ss_n40C_1v62 (29 of 30 samples), against targets of 0.5 and 0.55,
       which stay open in signoff/pending.
   * - M2
     - At ss_n40C_1v62 the ring does not run at code 0 (VBL at the OTA's
       floor), and at ff_n40C_1v98_rc_high the loop sits at that floor with
       9.3 dB of gain.
     - medium
     - A symmetric OTA that drives VBL from about 0.15 V. The top end stays
       short at the hot, low-supply corners, where the load needs VBL at or
       above the supply at code 31.
     - Rows code_step_stray_edges, code_step_rotation, code_step_spacing,
       code_step_ready and code_step_regulation at every corner, the loop
       bench's worst margin over codes 0, 16 and 31 (row loop_stability),
       and the crossed corners (Design notes, Crossed corners). code 0 now
       runs with VREP within 3.96 mV at every corner run; code 31 leaves
       10.05 mV at ss_125C_1v62 (clean-clone run of 3c94a98), listed in
       signoff/pending.
   * - M3
     - 50 mV of supply sine at 1.3 MHz moves the PH0 period +-1.2% at tt.
     - medium
     - The tail and VBP lines' ripple is cancelled by PMOS capacitors into
       their sinks. The converter output still takes its threshold from
       VDD, and an output referred to VSS traded the ripple for mismatch.
     - Row supply_ripple at tt (0.575%, open in signoff/pending) and ``make ripple`` at
       ss_n40C_1v62 (Design notes, Supply ripple).
   * - M4
     - The macro draws 106.98 uA at tt against 110, and every fix costs
       current.
     - medium
     - A current budget for each block (Design as built, Supply current),
       and the trim DAC's NMOS units sink straight from the VBT diode,
       which saves about 8 uA.
     - Row supply_current: 98.4 uA at tt.
   * - M5
     - The Design notes said the converter's threshold was set by a small
       NOR and two inverters, while the cell keeps a single NOR.
     - low
     - The notes say what the cell holds and that the trial was not
       adopted.
     - Reading of the Design notes entry "Slow CK edge from the output
       NOR" against cells/gp_d2s.sp.
   * - T1
     - The budget started from a split of the ck_spacing bench whose parts
       did not add up to its own figure.
     - high
     - The split bench times every PH edge back through its latch output
       and clock to its ring crossing, so the three parts add up to the
       row's spacing exactly.
     - ``make split`` at tt and ss_n40C_1v62 on 30 seeds (Design notes,
       Spacing over mismatch), and the split's tests.
   * - T2
     - The 100 uA target can't be met by the savings that the plan first
       named, and the top level's wires add more.
     - high
     - The DAC fold was removed (about 8 uA). The VBT diode at a quarter of
       the tail current was tried and not taken, because it brought the
       supply ripple back.
     - Row supply_current (98.4 uA at tt); the top-level idd_ua row comes with
       the drawn top level.
   * - T3
     - The 35 ideal wire-load capacitors in cells/gotphase.sp can't pass
       LVS on a drawn top cell.
     - medium
     - Covered by later work: the loads file and the flat extraction come
       with the drawn top level, which is not built yet.
     - None yet. The top level stays schematic with estimated loads.
   * - T4
     - SPREAD's walk at a locked code of 28 wraps 31 + 1 to 0, and RESETN
       steps the code by up to 16.
     - medium
     - Covered by later work: the modes of gp_fll are not built yet. The
       code_step rows show that single-code steps at codes 0, 1, 30 and 31
       keep the rotation and the spacing.
     - None yet for the modes; rows code_step_* for the macro's side.
   * - T5
     - The new rows would put a clean-clone CI run near 40 minutes on 8
       cores.
     - medium
     - The trim and drift benches search by estimate and bracket in three
       or four points instead of seven, the study benches left the macro's
       configuration, and the slow-corner mismatch and ripple sweeps are
       make targets.
     - The clean-clone run time (Design notes, Run time): 243 CPU minutes
       for the run of 3c94a98, still over the 200 CPU-minute aim, listed in
       signoff/pending.
   * - M6
     - EN high while VDD ramps leaves the CTAT cell off, and every code runs
       far above 4 MHz.
     - high
     - Datasheet and README: hold EN low until VDD is within 1.62 to 1.98 V.
     - None; no bench ramps the supply.
