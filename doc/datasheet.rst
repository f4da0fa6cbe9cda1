gotphase datasheet
==================

gotphase is an eight-phase clock macro on SKY130. From a 10 uA reference
current it delivers eight outputs at 4 MHz, PH0 to PH7, each lagging the one
before by 45 degrees, for the interleaved phases of a multiphase buck
controller. Equal spacing keeps the phase currents balanced.

A four-stage differential ring oscillator runs at 8 MHz. Its cells take the
input on lvt PMOS pairs and load it with native NMOS stacks, and a replica
bias sets their swing. Four differential-to-CMOS converters turn the ring's
quadrature outputs into the clocks CK0, CK90, CK180 and CK270 of a ring of
four D-latches. The latch ring divides by two and can only run in one
rotation order, so every start ends in PH0, PH1 and so on up to PH7 in
order. Eight matched two-inverter buffers drive the outputs. A 5-bit trim
code sets the tail current of the ring and so the frequency.

::

   IREF, EN, TRIM[4:0] --> gp_bias --> gp_replica_bias --> gp_ring (8 MHz)
       --> 4 x gp_d2s --> gp_latch_ring --> 8 x gp_buffer --> PH0..PH7

gp_ring, gp_replica_bias and gp_latch_ring are drawn (``make layout``) with
common-centroid placement, and every ring net runs as a shielded track of
equal length. gp_bias, the converters and the buffers stay schematic with
estimated wire loads.

.. figure:: gp_ring.png
   :alt: The drawn gp_ring

   The drawn gp_ring, stages split into units ordered 0 1 2 3 3 2 1 0 with a
   dummy at each end (``make picture``, from layout/core.py).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - input
     - Reference current into the macro, 10 uA. It is shunted to VSS while
       EN is low.
   * - EN
     - input
     - Enable, active high, CMOS levels. Low turns every current off. Hold
       EN low until VDD is within 1.62 to 1.98 V.
   * - TRIM4 to TRIM0
     - input
     - Static binary trim code, CMOS levels. Code 16 is the untrimmed code.
   * - PH0 to PH7
     - output
     - 4 MHz, PHk lags PH0 by k x 45 degrees, each rated for 200 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Reference current IREF
     - 10 uA from your reference, which the macro does not include
   * - Load on each PH output
     - 200 fF
   * - Trim code
     - 0 to 31, held static while the macro runs
   * - EN at power-up
     - low until VDD is within 1.62 to 1.98 V

Every figure in the results is taken at the corners below. The slow
corners take the kit's high resistors and capacitors, and the fast corner
its low ones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt_027C_1v80
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_n40C_1v62
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_125C_1v62
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_n40C_1v98
     - ff
     - 1.98 V
     - -40 C
     - low

The supply and temperature drift rows are taken once for each process at
27 C and 1.8 V, and their benches sweep the supply and the temperature
themselves.

.. include:: results.rst

What changed and why
--------------------

The divider is the eight-phase divide-by-2 of Leung, "Design and
Integration of a Single-chip 1-V CMOS IEEE 802.11a Transceiver"
(Section 4.4.3.3). Each latch senses and stores on NMOS, pulls up on PMOS
and stacks nothing but the clock device, as there. The circuit around it
changed in three ways on the way to 1.8 V and a few megahertz.

Ring oscillator instead of the LC oscillator
   An inductor for 8 MHz has no place on a clock macro, so the quadrature
   clock comes from a four-stage ring of symmetric-load delay cells. A
   replica half-cell and a five-transistor OTA set the swing to VREF, a
   copy of the bias current through a poly resistor. The standard PMOS
   threshold of up to 1.15 V leaves no headroom for a PMOS-loaded cell at
   1.62 V, so the input pairs are lvt PMOS and the swing is referred to VSS.
   The pair wells sit on a bias that does not follow VDD, because with the
   wells on VDD the pair capacitance fell as the supply rose. The rows
   ``supply_drift`` and ``temp_drift`` in the results show the frequency at
   a fixed code over the supply and over temperature. The drift bench takes
   -40, 27 and 125 C, and the frequency peaks between them, so the change
   over the whole range is larger than the temp_drift figure.

DC coupling through four converters instead of the AC-coupled bias
   At a few megahertz the coupling capacitors of the divider's clock inputs
   would be large. Each converter is an lvt PMOS pair with an NMOS mirror
   load, followed by an inverter held low until RDY, and gives the latches
   CMOS clocks at every corner. The rows ``converter_swing``,
   ``converter_swing_hot``, ``converter_clock_low`` and
   ``converter_clock_high`` show the pair's high level and the clock levels.

The ring's load chosen for temperature
   The replica fixes one point of the load's I-V curve, and the delay
   depends on the whole curve over the swing. The load is therefore a
   symmetric pair of native NMOS stacks (``nfet_05v0_nvt``, l=7 in series
   with l=2 on each side), whose threshold near 0.05 V keeps it linear over
   the swing. The first cut's lvt load drifted 12.5% at tt and 28.1% at ff
   from -40 to 125 C (drift bench, schematic, first cut, Design notes,
   section Attempts at missed limits). The native load alone did not cure
   that. The drift came down once the pair wells left the tails, the OTA
   took a native input pair and a CTAT share of the bias current tilted
   VREF against the node capacitance, which rises with temperature. The
   ``temp_drift`` row and the frequency against temperature plot give the
   result.

Start-up
--------

While EN is low the macro sits in a defined state. When you raise EN, the
bias comes up first. gp_bias copies IREF into the ring's tail currents, and
IREF plus a CTAT current, which starts with a weak kick, into the swing
current. Slew assists bring up the bias lines. The replica loop then drives VBL until the replica's
output reaches VREF, and RDY rises once it is there. The macro starts only
from a rising edge of EN, because the CTAT cell's kick and the RDY detector
are set while EN is low. With EN high while VDD ramps, the CTAT cell stays
off and the outputs run far above 4 MHz at every code, so this use fails.

Until RDY, clamps hold O0P and O2P at VSS, so the ring cannot run at low
gain, and the converters hold every CK low. Each latch pulls its Q low, so
the latch ring holds Q = 0000, the rotation state before CK0 rises. PH0 to
PH3 sit at VSS and PH4 to PH7 at VDD. When RDY rises, the clamps release,
the ring starts and the converters pass the clocks on. Started from the
disabled state, the first output edge is PH0 rising and every later edge
belongs to the rotation. The first output cycle is short and its spacings
miss the limit, so use the outputs from the time that the startup row
gives. After a short low pulse on EN, a few edges can come out of order
until RDY rises.

The ``bias_startup`` row gives the time from EN to a settled replica loop,
and the ``startup`` row the time from EN to eight phases in rotation order
within the spacing limit. The ``no_stray_edges`` row counts PH edges that
bound a pulse shorter than a quarter period from EN on.

Enable low
----------

With EN low, IREF is shunted to VSS, every tail is off, VBL is at VSS and
the ring sits in its start state. CK is held low with no static current,
and the outputs hold the rotation state above. The rows
``disabled_current``, ``disabled_current_hot``, ``disabled_iref_pin``,
``disabled_phases_low`` and ``disabled_phases_high`` give the supply
current, the IREF pin voltage with the bench source behind 10 MOhm and the
output levels.

Trim range
----------

The tail current is (44 + code) x 100 nA from identical units, so the codes
reach 44/60 to 75/60 of the current at code 16. The trim range table in the
results gives the model's frequency at codes 0, 16 and 31 and every code
that the transistor trim search ran at each corner. The ``trim_step`` and
``trim_step_mismatch`` rows give the largest step between adjacent codes,
and ``trim_window`` the best code at each corner, which must lie within
codes 3 to 28.

Frequency-lock search
---------------------

gp_fll is a synthesised block outside the analog macro. It sets the trim
code at start-up by counting PH0 against a 1 MHz reference clock.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Direction
     - Function
   * - REFCLK
     - input
     - reference clock, 1 MHz
   * - RESETN
     - input
     - reset, active low, asserted asynchronously
   * - CK
     - input
     - PH0 of the macro
   * - TRIM[4:0]
     - output
     - trim code, 16 while RESETN is low, held after LOCKED
   * - LOCKED
     - output
     - high from the end of the search until the next reset

After RESETN is released, gp_fll drives code 16. For each bit from 4 down
to 0 it sets the bit, waits 4 REFCLK periods for the bias, counts rising CK
edges over 128 REFCLK periods and clears the bit when the count is above
512. It then compares the counts of the code it ended on and of the code
above, measuring whichever has no count yet, and keeps the one nearer 512.
LOCKED rises and TRIM holds until the next reset.

A window in which CK does not run is repeated at the same code, up to 16
times. This covers a CK that starts up to about 110 us after the reset
release and a CK that stops across two windows. A code whose window never
runs is read as stopped. It counts as above 512 when a lower code has
counted edges and as below 512 otherwise, and it is never kept. If the
search would end on a stopped code, LOCKED stays low and TRIM holds until
the next reset. Every code runs at every corner of the rows, so the macro
itself gives no stopped window there. The handling stays for a PH0 that is
absent or held: a macro not yet enabled or still starting, a broken
connection, or a code end beyond the corners of the rows.

Each count window takes 136 REFCLK periods with its settling and decision,
and a stopped window 113. The search takes five windows, and six when it
keeps bit 0 (the code above is then counted again) or ends on code 0. The
table gives the time from the rising edge of RESETN to LOCKED in the search
bench (``python3 -m gotphase.fll`` on commit 844befa, Icarus, around the
oscillator model).

.. list-table::
   :header-rows: 1

   * - Case
     - Content
     - Windows
     - RESETN to LOCKED
   * - tt_027C_1v80, ss_125C_1v62, fll_code_31, fll_middle, fll_dip
     - best codes 15, 22, 31, 19 and 16
     - 5
     - 682.8 us
   * - ff_n40C_1v98, ss_n40C_1v62, fll_code_0
     - best codes 10, 22 and 0
     - 6
     - 818.8 us
   * - fll_stopped
     - no ring below code 9, best code 9
     - 6, one stopped
     - 795.8 us
   * - fll_stopped_high
     - no ring at codes 24 to 31, best code 23
     - 6, two stopped
     - 772.8 us
   * - fll_dead
     - no ring at any code
     - 5, all stopped
     - LOCKED stays low
   * - tt_027C_1v80, CK 12 us late
     - best code 15
     - 5, one repeat
     - 689.8 us
   * - tt_027C_1v80, CK 50 us late
     - best code 15
     - 5, seven repeats
     - 731.8 us
   * - tt_027C_1v80, CK low from 200 to 320 us
     - best code 15
     - 5, three repeats
     - 863.8 us

The search assumes that the frequency rises with the code. Where one DAC
step runs backwards near the target, it can end one or two codes from the
best code, within half a step plus half the backward step. A pause of CK
that starts and ends inside one count window is not detected and shortens
that count.

What is not met
---------------

The not met table in the results lists every row missed or not measured in
the run, with its figure and reason, and the plan's supply current target of
95 uA, which lies under the specification's limit of 110 uA. The stretch
target of 0.4 degree for the spacing sigma is printed as the
``spacing_sigma_stretch`` row. The largest term of the spacing sigma is the
converter pair's offset over the ring's slope at the crossing (Design notes,
section Attempts at missed limits). A standard-Vt pair would halve it but
runs out of tail headroom at ss_n40C_1v62, and an NMOS pair needs inputs
above its threshold.

Every code from 0 to 31 runs at the four corners, and the replica holds
VREP within 5 mV of VREF at code 0 at each of them. At code 31 the hot,
low-supply corners need VBL at or above about 1.45 V, which the OTA cannot
drive from 1.62 V, so VREP sits up to 11.4 mV over VREF at ss_125C_1v62
and the swing there is about 1.5% above its set value (row ``code_step_regulation``).
The ring still runs in rotation with every spacing in its limits there.
The best code at that corner is about 23, so the frequency-lock search
never settles near code 31 there.

Model
-----

The model is a Python program that predicts the trimmed frequency, the
phase spacing and the period jitter from short block runs at each corner
(``python3 -m gotphase.model``, the model bench). Its figures are marked
model in the results.

The period comes from the stage delay. Three ring runs at the tail currents
of codes 8, 20 and 31 fit td = t0 + Q/ITAIL + R/ITAIL\ :sup:`2`, and the bias
bench gives ITAIL at every code, so the model gives f(code) = 1/(16 td) at
all 32 codes. Code 0 is not among the runs, so the curve below code 8 is an
extrapolation. The spacing comes from the converters' delays and
the ring's duty cycle.

The period jitter is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The model
takes the rms noise of one ring stage at its output and of one converter
referred to its input, each at the crossing and above the output frequency,
divides each by the ring's slope there, and adds the 16 ring crossings and
the 2 converter crossings of one output period in root sum of squares. The
converter's noise is taken up to 1/(2 d), where d is its delay. The ``model_agreement`` row compares the model's frequency with
the transistors at each corner, and the ``jitter`` row holds the estimate.
