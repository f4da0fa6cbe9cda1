Design as built
===============

The macro follows the plan in its signal path, ports, frequency law and
start-up sequence. The first cut on transistors departs from the plan's block
contents in the ways below. Each change is listed with its reason. Every
figure is from the schematic, from the block runs made while sizing each cell
(doc/notes.rst) or from the benches of ``signoff run``.

Ring and replica
----------------

* The ring pair and the replica's input device are lvt PMOS
  (``pfet_01v8_lvt`` w=10 l=1.1, own n-well tied to the stage's common
  source). With the standard PMOS, a threshold of 1.15 V at ss and -40 C puts
  the common source near 1.58 V at the crossing, which leaves no headroom for
  the tail at 1.62 V.
* The symmetric load is an lvt NMOS diode (w=2 l=5.5) beside an lvt NMOS on
  VBL with W/L of 0.08 (w=1 l=12.5). VREF follows the resistor corner (about
  0.73 V at ss and 0.57 V at ff), and a standard-Vt diode sized for typical
  would carry more than the tail current at ss_125C_1v62. The long VBL device
  also narrows the frequency spread over corners. VBL therefore sits near
  1.1 V, not near VSW. Note that the ring nodes then do not settle to VSW
  within a stage delay, so the frequency follows the load conductance and
  drifts with temperature (see the design review, R1).
* Each output carries an NMOS gate capacitor (w=4 l=1.75, gate on VDD).
  Typical trims to code 19, not 14, because the ring's frequency follows
  ITAIL less than proportionally at the fast end, and ff_n40C_1v98 needs
  the bottom of the trim range (it trims to code 1).
* The start state clamps O0P and O2P to VSS until RDY. A clamp on O0P alone
  left a loop through O0N that oscillated at low gain before RDY. Each of the
  other six outputs carries the same device, held off.
* A PMOS source follower (lvt w=4 l=1, two VBP units) drives VBL from the
  OTA output, so the OTA output device stays saturated with VBL near 1.1 V.
* The dominant pole is a 1 pF MIM capacitor at the OTA output with a 47 kOhm
  res_high_po in series for a zero near 3 MHz, which holds the phase margin
  above 60 degrees at ff_n40C_1v98 with the follower's pole in the loop.
* RDY compares a copy of the OTA mirror current with a quarter of a VBP
  unit, behind a standard-Vt NMOS on VBL. The mirror carries most of its
  current only once VREP is within a few tens of millivolts of VREF, and the
  VBL device blocks the state at enable in which VREF rises ahead of VREP.

Bias
----

* The DAC units are lvt PMOS (w=0.5 l=8, 100 nA) switched at their sources
  by PMOS switches, because units of w=1 l=2 had a mismatch sigma of 6.4% and
  gave steps up to 2.94%.
* ISW is 85% an IREF copy and 15% a CTAT current (the gate-source voltage of
  a weak-inversion lvt NMOS over a res_high_po). Its start-up is a weak kick
  that stops once the cell conducts and is cleared while EN is low.
* The bias lines get latched slew assists, because a gate line of about
  16 pF fed by 1 uA needed about 17 us to come up.
* The bias block draws about 22 uA at typical against the plan's 15 uA,
  because the VBT diode needs a second copy of ITAIL from an NMOS sink.

Converters
----------

* The converter's lvt pair (w=6 l=2) sits in its own n-well tied to its tail,
  which gives the tail 0.43 V at the crossing at ss_n40C_1v62. Its output
  swings from VSS to 1.15 to 1.42 V, not to 1 V.
* The output stage is a NOR with ENB, so CK is held low while disabled with no
  static current.
* Each converter input is about 38 fF at the crossing (18 to 92 fF over the
  swing), far above the plan's 10 fF. O0P, O0N, O2P and O2N each carry two
  inputs and O1 and O3 none. Each 90-degree clock interval still contains one
  loaded and one unloaded stage, so the quadrature holds by symmetry.
