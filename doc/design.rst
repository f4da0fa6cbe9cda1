Design as built
===============

The macro follows the plan in its signal path, ports, frequency law and
start-up sequence. The cells depart from the plan's block contents in the
ways below, each with its reason. The figures come from the block runs made
while sizing each cell (Design notes) or from the benches of ``signoff
run``, and each says whether it is from the schematic or the extracted core.

Ring and replica
----------------

* The ring pair and the replica's input device are lvt PMOS
  (``pfet_01v8_lvt`` w=16 l=1.7). With the standard PMOS, a threshold of
  1.15 V at ss and -40 C leaves no headroom for the tail at 1.62 V. The pair
  area is 2.5 times the first cut's, for matching.
* The pair wells sit on VW, which a standard-Vt PMOS follower (w=2 l=1 on
  a 1 uA unit) in gp_replica_bias holds 0.22 to 0.38 V above the tails' DC
  level at tt, ss and ff from -40 to 125 C, whatever the supply (operating
  points of the follower and of one pair device at the ring's current,
  schematic devices). With the wells on VDD the pair's gate-to-well
  capacitance fell as VDD rose, and the frequency moved 4.4 to 4.5% from
  1.62 to 1.98 V (``signoff run``, extracted core, before the change).
  Tied to the tails, the wells were forward biased by the tail ripple. The
  replica's input device sits in a VW well too. The tail keeps 0.20 V above
  saturation at the crossing at ss_n40C_1v62 (``signoff sim ... ring_gain``,
  extracted core, with RSW at 318 um, one step before the final 322 um).
* The symmetric load is native NMOS (``nfet_05v0_nvt``): on each side a
  diode stack beside a VBL stack, each w=1 l=7 in series with w=1 l=2. The
  native threshold near 0.05 V keeps the load linear over the swing, so the
  replica's single point sets the delay, and the stack keeps VBL inside the
  OTA's output range (about 0.58 to 1.47 V over corners and codes).
* The ring outputs carry no explicit capacitor. Each drawn ring net carries
  about 101 fF of shielded track, equal on all eight nets, and that track
  sets the node capacitance with no bias or temperature dependence. RSW
  (l=322 um, VREF about 0.76 V at tt) centres the trim on the extracted
  core.
* The start state clamps O0P and O2P to VSS until RDY. A clamp on O0P alone
  left a loop through O0N that oscillated at low gain before RDY. Each of the
  other six outputs carries the same device, held off.
* The OTA is symmetric: a native NMOS pair (w=4 l=5) with its drains on lvt
  PMOS diodes, and VBL driven by a PMOS copy of one side against an NMOS
  copy of the other. VBL swings from about 0.15 V to 0.2 V under VDD, so
  every code from 0 up runs at every locked corner. The five-transistor OTA
  it replaces held VREP only above 0.58 to 0.64 V, and the ring did not run
  at code 0 at ss_n40C_1v62. Its single high-impedance node keeps the
  dominant pole, now 0.88 pF MIM with a 47 kOhm res_high_po in series. A
  third 1 uA tail unit, switched by an inverted RDY, speeds VBL until the
  loop has settled. At code 31 the hot 1.62 V corners need VBL of 1.45 V
  (ss_125C_1v62) to 1.70 V, which no amplifier on that supply reaches, so
  VREP sits up to 11.4 mV over VREF there (Design notes, Regulation at
  code 31).
* RDY compares a third native device on VREF, which shares the OTA tail,
  with a sixteenth of a VBP unit, part of which is cut off once RDY is high
  (hysteresis). The device carries its share only once VREP is within a few
  tens of millivolts of VREF. A switch in series closes once VBL has risen,
  sensed from VSS by a native device that trips at 0.14 to 0.33 V, which
  blocks the state at enable in which VREF rises ahead of VREP and still
  lets code 0 start. det drives a Schmitt inverter with an lvt pull-up and
  two inverters, so RDY rises in a few nanoseconds and the eight local RDY
  inverters in the converters and latches release together.

Bias
----

* The DAC's units are NMOS and sink the tail current straight from the VBT
  diode, so no folded copy of the DAC's sum is needed (about 8 uA saved at
  code 16). The IREF diode and every copy of IREF are built from the DAC's
  own unit (w=0.5 l=4.3), and each bit unit is two series pairs of that
  device, which holds the largest step to 2.40% on 30 fixed seeds (bias
  bench, schematic bias). Each bit switches its units' sources with an NMOS
  switch driven through two inverters from its TRIM pin.
* A PMOS capacitor from VDD into the source of each gate line's sink
  cascode (w=7 l=4 for VBT, w=4 l=4 for VBP) draws the current that supply
  ripple drives through the line's capacitance to VSS back out of the sink,
  so the lines' gate-source ripple falls about sixfold. The lines' wire
  loads sit to VDD, beside which their tracks run.
* ISW is 24 IREF units and seven units of a CTAT current (the gate-source
  voltage of a weak-inversion lvt NMOS over a res_high_po), a CTAT share of
  about 52%. VREF then falls with temperature, which offsets the ring's node
  capacitance, which rises with temperature. The share is tuned against
  frequency at tt, ss and ff, not against VREF (drift bench, extracted core,
  Design notes, Temperature drift). By construction it also halves VREF's
  dependence on the resistor corner, because the CTAT part of VREF is a
  ratio of two res_high_po. The CTAT cell starts with a weak kick that stops
  once the cell conducts and is cleared while EN is low.
* The bias lines get latched slew assists, because a gate line of about
  16 pF fed by 1 uA needed about 17 us to come up.

Converters and latch ring
-------------------------

* The converter's lvt pair (w=6 l=2) has its wells on VDD. On wells tied to
  the tail, the pair node reached only 0.93 V with fast PMOS at 125 C. Body
  effect lifts it to 1.05 V or more at every corner run, and the tail keeps
  about 0.1 V above saturation at the crossing at ss_n40C_1v62. The lighter
  converter input raises the ring frequency about 3% at typical.
* The phase buffers' PMOS are l=0.18, because at l=0.15 they leaked 5.2 uA
  with EN low at ff, 125 C and 1.98 V.
* The mirror load is degenerated by about 93 kOhm (res_high_po) in each
  source, and the output NOR that drives CK has a pull-up of w=1.68 l=0.5
  and a pull-down of w=4 l=0.25, so CK rises in 4.7 ns at tt. Together they
  halve the converter's share of the spacing mismatch. A sharper output
  (a sense gate and two inverters) is timed only to the nearest 1 ns step
  of the macro benches, and an output referred to VSS traded the ripple
  for mismatch (Design notes).
* The output stage is a NOR with a hold made from RDY by a local inverter,
  so CK is held low with no static current while disabled and until the
  bias has settled.
* Each latch pulls Q low through a minimum NMOS while RDY is low, matched by
  one held off on QB. Q = 0000 is the rotation state before CK0 rises, so
  PH0 to PH3 sit at VSS and PH4 to PH7 at VDD while disabled, and the first
  edge after RDY is PH0 rising.
* Each converter input is about 38 fF at the crossing (18 to 92 fF over the
  swing), far above the plan's 10 fF. O0P, O0N, O2P and O2N each carry two
  inputs and O1 and O3 none. Each 90-degree clock interval still contains one
  loaded and one unloaded stage, so the quadrature holds by symmetry.

Supply current
--------------

The specification holds the supply current to 110 uA at typical, and the
plan aims at 100 uA. The budget below is from a copy of the phases bench
with one supply for each block, averaged over four PH0 cycles at tt and
code 16 (extracted core, the rest schematic): before any change of the
third revision, after the trim DAC's fold was removed, and as built (the
netlist of the phases run at tt of commit 3c94a98).

=========================================  ======  ========  ========
Block (uA)                                 Before  No fold   As built
=========================================  ======  ========  ========
gp_bias                                    22.04   14.08     14.07
gp_replica_bias                            13.61   13.59     14.73
gp_ring (four tails and their switching)   26.96   26.87     26.87
converters                                 15.81   15.80     16.19
latch ring                                 15.10   15.06     13.10
buffers into 200 fF                        13.45   13.46     13.50
total                                      106.97  98.86     98.46
=========================================  ======  ========  ========

In gp_bias the VBT diode carries 6.0 uA, ISW 5.0 uA (its IREF and CTAT
shares), the VBP and VGI lines 2.0 uA and the CTAT cell 1.1 uA. The DAC's
sum into its NMOS diode (6.0 uA) and its reference line (2.0 uA) went with
the fold. The symmetric OTA with its start-up unit and the RDY stage add
1.1 uA to the replica. The converters' stronger output draws 0.4 uA more
itself and saves 2.0 uA of crowbar current in the latch ring, because the
clocks now swing in 4.7 ns. That leaves 11.5 uA of the specification's
110 uA, and 1.5 uA under the plan's 100 uA, before the top level's wires
are drawn (each 10 fF on the switching nets costs about 1.7 uA).

Layout
------

The drawn core is written by layout/core.py from the cells' subcircuits, so
every size comes from cells/. Each stage or latch is split into units ordered
0 1 2 3 3 2 1 0, each side of a stage in a sub-unit of its own, drawn alike
and in one orientation, with a dummy unit at each end. Every net runs as a
full-length met3 track over the rows. Ring, clock and latch outputs and every
per-stage net lie between VSS tracks, so the extracted loads are equal (about
101 fF on each ring net). The replica's OTA pair is placed ABBA with dummies,
and its half-cell is drawn with the ring's rows. Each row's tap strip and
devices lie in their nsdm or psdm implant, which reaches 0.15 um past the
ends of the tap strip. tests/test_layout.py draws the three cells and counts
the diffusion and tap edges that their implant encloses by less than 0.125 um
(rules nsd.5a and psd.5a, which the cells' DRC runs do not report), and must
find the planted fault tests/faults/short_tap_implant.patch. You rebuild the
GDS with ``make layout``. The GDS is never committed.

.. image:: gp_ring.png
   :alt: The drawn gp_ring

Frequency-lock search
---------------------

gp_fll (rtl/gp_fll.sv) follows the plan's search, with four departures.

* Each count window takes 136 REFCLK periods, not 132: 4 to settle, 128 to
  count, up to 3 for the gate to come back through the CK domain and 1 to
  decide. The search takes five windows, or six when the code pair still
  needs a count, so LOCKED rises 682.8 or 818.8 us after RESETN is
  released when CK runs from the start (search bench, Icarus).
* The pair step counts only the code of the pair that has no count yet,
  because the bit search has already counted the other one.
* A window is repeated at the same code when the gate returned from the CK
  domain is still high before it opens, is not back by the third REFCLK edge
  after it opens, or is not low 16 periods after it closes. After 16
  attempts the window is stopped. A stopped window reads as above 512 when a
  lower code has counted edges, because the ring stops at the top of the
  replica's range, and as below 512 otherwise, because the ring does not
  start at low codes (the five-transistor OTA did not run code 0 at
ss_n40C_1v62, which the symmetric OTA does). A late start of CK, a pause
  across two windows and a ring stopped at high codes therefore no longer
  move the result.
* A stopped code is never kept. When the search would end on one, it stops
  in a fault state with LOCKED low and TRIM held until the next reset.

Where one DAC step runs backwards near the target, the search can end one or
two codes from the best code, within half a step plus half the backward
step.

The search bench runs around an oscillator model that reads the model's
f(code) table of each corner (rtl/tables, written by ``make tables``), seven
synthetic tables in tests/cases and three runs of the typical table with CK
started late or held low.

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
because a ring that stops above a running code does so at the top of the
replica's range, and as below 512 otherwise. The replica now runs every
code from 0 at every corner of the rows, so the macro gives no stopped
window there. The handling stays for a PH0 that is absent or held (a macro
not yet enabled or still starting, a broken connection, or a code end
beyond the corners of the rows). A window that comes back with a count of 0 is treated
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

Model
-----

The model (gotphase/model.py) takes the stage delay as td = t0 + Q / ITAIL
+ R / ITAIL^2 through three ring runs at the tail currents of codes 8, 20
and 31. The plan's linear load gives td = Q / ITAIL alone. A law with two
terms through codes 8 and 31 missed the transistors by 2.79% at
ss_n40C_1v62, where VBL at low codes leaves the load's linear region
(Design notes, Model). The ring runs start at code 8, because at
ss_n40C_1v62 the ring did not start at code 0 behind the five-transistor
OTA, and the fit was kept when the symmetric OTA removed that floor.
