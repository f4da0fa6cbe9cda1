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
* The OTA has a native NMOS pair (w=4 l=5) on three 1 uA tail units and an
  lvt PMOS mirror (w=8 l=4) that drives VBL directly. A PMOS OTA with a
  follower lost regulation at hot once VREF was tilted against temperature.
  The dominant pole is a 0.8 pF MIM capacitor with a 47 kOhm res_high_po in
  series on VBL. At 0.5 pF the margin fell to 57.6 degrees at tt once VREF
  rose to about 0.76 V (loop bench, extracted core).
* RDY compares a third native device on VREF, which shares the OTA tail,
  with a quarter of a VBP unit. It carries its share only once VREP is
  within a few tens of millivolts of VREF. A switch in series closes once
  VBL has risen, sensed from VSS by an lvt device, which blocks the state at
  enable in which VREF rises ahead of VREP.

Bias
----

* The DAC units are lvt PMOS (w=0.5 l=8, 100 nA) switched at their sources
  by PMOS switches, because units of w=1 l=2 had a mismatch sigma of 6.4% and
  gave steps up to 2.94%. On 30 fixed-seed samples the largest step is
  2.22 to 2.48% (bias bench, row trim_step_mismatch, schematic bias, clean-clone
  ``bash .ci/run``).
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

Layout
------

The drawn core is written by layout/core.py from the cells' subcircuits, so
every size comes from cells/. Each stage or latch is split into units ordered
0 1 2 3 3 2 1 0, each side of a stage in a sub-unit of its own, drawn alike
and in one orientation, with a dummy unit at each end. Every net runs as a
full-length met3 track over the rows. Ring, clock and latch outputs and every
per-stage net lie between VSS tracks, so the extracted loads are equal (about
101 fF on each ring net). The replica's OTA pair is placed ABBA with dummies,
and its half-cell is drawn with the ring's rows. You rebuild the GDS with
``make layout``. The GDS is never committed.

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
  start at low codes (code 0 at ss_n40C_1v62). A late start of CK, a pause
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

Model
-----

The model (gotphase/model.py) takes the stage delay as td = t0 + Q / ITAIL
+ R / ITAIL^2 through three ring runs at the tail currents of codes 8, 20
and 31. The plan's linear load gives td = Q / ITAIL alone. A law with two
terms through codes 8 and 31 missed the transistors by 2.79% at
ss_n40C_1v62, where VBL at low codes leaves the load's linear region
(Design notes, Model). The ring runs start at code 8, because at
ss_n40C_1v62 the ring does not start at code 0.
