Design notes
============

These notes keep each design failure met while building the first cut, with
its cause and fix, and each attempt at a limit that was missed. Figures are
from the schematic unless a note says otherwise.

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
   stage is a NOR with ENB, so no static current flows.

Sign-off benches
~~~~~~~~~~~~~~~~

Control vectors lost between runs
   In the trim search, a vector first made after a transient lived in that
   run's plot and vanished at the next run, so the search lost its best code.
   Every vector of the search is now made before the first run, in the
   constant plot.
