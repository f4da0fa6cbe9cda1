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

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run signoff/gotphase.toml` with the specification's four corners: tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98. Where a row gives a range, it spans the corners. The extracted core and the model are not built yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Output frequency at the best trim code | 4.00 MHz +-1.5% | 3.971 to 4.006 MHz (codes 19, 23, 26 and 1) | trim, every corner | met on the schematic, extraction pending |
| Each adjacent spacing, code 16 | 45 +-2.5 deg | 44.997 to 45.003 deg | phases, every corner | met on the schematic, extraction pending |
| Spacing mismatch sigma, code 16 | at most 0.8 deg | 0.778 deg | phases, tt, 30 fixed-seed samples | met |
| Spacing mismatch sigma, stretch | at most 0.4 deg | 0.778 deg | phases, tt, 30 samples | unmet (stretch) |
| Start-up from EN to eight ordered phases | at most 4 us | 0.86 to 1.50 us | phases, every corner | met |
| Frequency change over 1.62 to 1.98 V at a fixed code | at most 4% | 0.04 to 0.13% | drift, tt, ss and ff at 27 C | met |
| Frequency change over -40 to 125 C at the code chosen at 27 C | at most 6% | 12.5% (tt), 3.9% (ss), 28.1% (ff) | drift, at 1.8 V | **unmet**, open |
| Supply current, typical, code 16 | at most 110 uA | 83.5 uA | phases, tt | met |
| Eight outputs in rotation order | 1 | 1 | phases, every corner | met |
| Replica loop phase margin | at least 60 deg | 68.7 to 92.2 deg | loop, every corner | met |
| Replica loop settled after enable | at most 2 us | 0.73 to 1.50 us | phases, every corner | met |
| Model frequency against the transistors | at most 2% | not built | model | open |
| Period jitter from .noise, stretch | at most 100 ps | not built | model | open (stretch) |

The untrimmed output frequency at code 16 is 3.79 MHz at typical, 3.52 MHz at both slow corners and 5.14 MHz at ff_n40C_1v98. The trim code reaches 44/60 to 75/60 of the code-16 tail current (4.40 to 7.49 uA at typical), and the largest step between adjacent codes is 2.28%. With EN low the macro draws at most 0.074 uA and the IREF pin sits at 14 mV or less.

The project's own rows, which hold the design review's findings, are listed with their figures in doc/design_review.rst. The open items and their reasons are in signoff/pending.

![The eight phases at typical, code 16 (schematic)](doc/phases.png)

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
