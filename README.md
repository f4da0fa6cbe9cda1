# gotphase

gotphase is an eight-phase 4 MHz clock macro on SKY130 for multiphase buck controllers. A replica-biased four-stage differential ring oscillator runs at 8 MHz, and four differential-to-CMOS converters turn its quadrature outputs into the clocks of a ring of four D-latches. The latch ring divides by two and can only run in one rotation order, so the eight outputs PH0 to PH7 come up 45 degrees apart after every start. A 5-bit trim code sets the frequency.

The divider follows the eight-phase divide-by-2 of Leung, "Design and Integration of a Single-chip 1-V CMOS IEEE 802.11a Transceiver" (Section 4.4.3.3). Each latch senses and stores on NMOS, pulls up on PMOS and stacks nothing but the clock device. Two things changed on the way to 1.8 V and a few megahertz:

- The LC oscillator that clocked the divider became a ring of symmetric-load delay cells with a replica bias, because an inductor for 8 MHz has no place on a clock macro. SKY130's standard PMOS threshold of up to 1.15 V leaves no room for a PMOS-loaded cell, so the cells take their input on lvt PMOS pairs and their load on NMOS, and the swing of 0.65 V is referred to VSS.
- The AC-coupled bias of the divider's clock inputs became DC coupling through four converters (an lvt PMOS pair with an NMOS mirror load, then an inverter). At a few megahertz the coupling capacitors would be large, and CMOS clocks make the latches robust at every corner.

```
IREF --> gp_bias ------- VBT ---------------> gp_ring (4 stages, 8 MHz) --O0, O2--> 4 x gp_d2s --CK0..CK270--> gp_latch_ring --Q, QB--> 8 x gp_buffer --> PH0..PH7
TRIM[4:0] -->  |  `-- ISW, VBP --> gp_replica_bias --VBL, RDY--^
EN ---------->
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | reference current, 10 uA nominal, shunted to VSS while EN is low |
| EN | input | enable, active high, CMOS levels |
| TRIM4..TRIM0 | input | static binary trim code, CMOS levels, code 16 untrimmed |
| PH0..PH7 | output | 4 MHz, PHk lags PH0 by k x 45 degrees, rated for 200 fF each |

## Results

RESULTS_TABLE

## Using it

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which this project requires as a tool. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the whole macro at typical, prints the eight spacings and writes doc/phases.png |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/, and prints the open items |
| `make blocks` | runs the block benches (stage gain, converter levels, replica loop) at every corner |
| `make cases` | writes the synthetic waveforms of the measurement tests again |

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and gotphase.sp with gp_oscillator and the macro |
| tb/ | ngspice benches |
| gotphase/ | the phase measurement, the trim search and the drift bench |
| tests/ | unit tests, synthetic cases, and the planted faults |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | design review, design notes and plots |
