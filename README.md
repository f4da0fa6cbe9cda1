# gotphase

gotphase is an eight-phase 4 MHz clock macro on SKY130 for multiphase buck controllers. A replica-biased four-stage differential ring oscillator runs at 8 MHz, and four differential-to-CMOS converters turn its quadrature outputs into the clocks of a ring of four D-latches. The latch ring divides by two and can only run in one rotation order, so the eight outputs PH0 to PH7 come up 45 degrees apart after every start. A 5-bit trim code sets the frequency.

The divider follows the eight-phase divide-by-2 of Leung, "Design and Integration of a Single-chip 1-V CMOS IEEE 802.11a Transceiver" (Section 4.4.3.3). Each latch senses and stores on NMOS, pulls up on PMOS and stacks nothing but the clock device. Two things changed on the way to 1.8 V and a few megahertz:

- The LC oscillator that clocked the divider became a ring of symmetric-load delay cells with a replica bias, because an inductor for 8 MHz has no place on a clock macro. SKY130's standard PMOS threshold of up to 1.15 V leaves no room for a PMOS-loaded cell, so the cells take their input on lvt PMOS pairs and their load on native NMOS stacks, and the swing of about 0.76 V is referred to VSS. The native load is linear over the swing, so the replica's one point sets the delay, and the frequency holds within 2.5% from -40 to 125 C. The pair wells sit on a bias that does not follow VDD, so the frequency moves about 1.5% over the supply range.
- The AC-coupled bias of the divider's clock inputs became DC coupling through four converters (an lvt PMOS pair with an NMOS mirror load, then an inverter). At a few megahertz the coupling capacitors would be large, and CMOS clocks make the latches robust at every corner.

```
IREF --> gp_bias ------- VBT ---------------> gp_ring (4 stages, 8 MHz) --O0, O2--> 4 x gp_d2s --CK0..CK270--> gp_latch_ring --Q, QB--> 8 x gp_buffer --> PH0..PH7
TRIM[4:0] -->  |  `-- ISW, VBP --> gp_replica_bias --VBL, RDY--^
EN ---------->
```

The datasheet, doc/datasheet.rst, is the user guide: pins, operating conditions, the results at every corner with their runs, the plots, the start-up sequence, the trim range, the frequency-lock search and what is not met.

## Using it

On a fresh clone, two commands do their whole set-up themselves: each makes the Python environment from requirements.txt under build/venv on its first run and draws the core into build/gds.

```
make sim     # the whole macro at typical: prints the eight spacings and writes doc/phases.png
make test    # the unit tests, then signoff run on every configuration in signoff/, then the open items
```

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with its venv module, Magic, netgen, KLayout with its Python module (found through `$PYTHON_EXE`), Icarus Verilog, the stock OpenROAD flow with its Yosys and OpenROAD under `$FLOW_HOME`, and the sign-off command `signoff`, which this project requires as a tool. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failure is on the list in signoff/pending. `bash .ci/run` installs the Debian packages and calls `make test`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole macro at typical, prints the eight spacings and writes doc/phases.png |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/, and prints the open items |
| `make mismatch` | runs the phases bench on 30 fixed seeds at ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98 and prints the sigma and the worst spacing error against the targets, outside CI (about 30 minutes on 4 cores) |
| `make split` | splits the spacing of 30 fixed seeds at tt_027C_1v80 and ss_n40C_1v62 into ring, converter and latch-and-buffer parts |
| `make ripple` | runs the supply ripple bench at ss_n40C_1v62 over ripple frequencies from 0.3 to 3 MHz |
| `make crossed` | runs the block benches, code_step, phases and trim at the thirteen crossed corners of signoff/crossed/gotphase_crossed.toml into build/crossed, outside CI (over an hour) |
| `make blocks` | runs the block benches (stage gain, converter levels, replica loop) at every corner |
| `make studies` | runs the studies that judge no row (converter offset and spacing, clock spacing, well bias) at typical |
| `make cases` | writes the synthetic waveforms of the measurement tests and the search's synthetic tables again |
| `make layout` | draws gp_ring, gp_replica_bias and gp_latch_ring into build/gds from layout/core.py |
| `make picture` | writes doc/gp_ring.png, the drawn ring |
| `make tables` | runs the model at every corner and writes the frequency-lock search's f(code) tables into rtl/tables |
| `make datasheet RUN=build/signoff/gotphase/spec RUNNAME="..."` | writes doc/results.rst and the datasheet's plots from a sign-off run folder |
| `bash flow/run.sh` | takes gp_fll through the kit's stock OpenROAD flow into build/flow and prints its route violations and slacks |
| `python3 -m gotphase.fll FOLDER` | runs the search bench and the reset test of gp_fll in Icarus |
| `make loadstudy` | runs the study of the ring's load over temperature, codes and corners (about 15 minutes) |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | reference current, 10 uA nominal, shunted to VSS while EN is low |
| EN | input | enable, active high, CMOS levels |
| TRIM4..TRIM0 | input | static binary trim code, CMOS levels, code 16 untrimmed |
| PH0..PH7 | output | 4 MHz, PHk lags PH0 by k x 45 degrees, rated for 200 fF each |

## Results

The core (gp_ring, gp_replica_bias and gp_latch_ring) is drawn by layout/core.py and simulated as extracted by Magic (capacitance only). gp_bias, the converters and the buffers stay schematic with estimated wire loads. The "extracted core" column is from a clean-clone run of commit c1d02ab (`bash .ci/run` with an empty HOME, 8 cores, 26 min 0 s, SIGNOFF PASS on all four configurations; a run of 3b4ff22 took 20 min 22 s and gave the same analog figures) with the specification's four corners: tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98. A range spans the corners. The "schematic" column is from `signoff sim signoff/gotphase.toml BENCH --corner NAME` on the same cells before the core was drawn, when each ring output carried 20 fF of planned track and a w=4 l=2 MOS capacitor and RSW was 275 um. On the drawn core that capacitor is left out, because each ring net carries about 101 fF of shielded track, RSW is 322 um to centre the trim, the ring pair wells sit on their own bias (VW) instead of VDD, and the CTAT share of ISW is about 52%. The macro benches run at ngspice's own reltol of 1e-3 with a 1 ns step, which moves the spacings by up to 0.2 degree against reltol 1e-4 (Design notes, Run time). The datasheet (doc/datasheet.rst) gives every row at every corner.

| Row | Limit | Extracted core | Schematic | Status |
|---|---|---|---|---|
| Output frequency at the best trim code | 4.00 MHz +-1.5% | 3.981 to 4.028 MHz (codes 15, 22, 22, 10) | 3.978 to 4.007 MHz (codes 15, 21, 22, 9) | met |
| Each adjacent spacing, code 16 | 45 +-2.5 deg | 44.815 to 45.178 deg | 44.996 to 45.006 deg | met |
| Spacing mismatch sigma, code 16 | at most 0.8 deg | 0.658 deg (tt, 30 samples) | not run | met |
| Spacing mismatch sigma, stretch | at most 0.4 deg | 0.658 deg | not run | unmet (stretch) |
| Start-up from EN to eight ordered phases | at most 4 us | 1.09 to 1.58 us | 0.72 to 1.12 us | met |
| Frequency change over 1.62 to 1.98 V at a fixed code | at most 4% | 1.40% (tt), 1.35% (ss), 1.52% (ff) | 2.55 to 2.92% | met |
| Frequency change over -40 to 125 C at the code chosen at 27 C | at most 6% | 1.62% (tt), 2.43% (ss), 1.87% (ff) | 1.56%, 1.53%, 0.34% | met |
| Supply current, typical, code 16 | at most 110 uA | 107.0 uA | 84.4 uA (first-cut converters) | met |
| Eight outputs in rotation order | 1 | 1 | 1 | met |
| Replica loop phase margin | at least 60 deg | 66.7 to 82.9 deg | 83.1 to 93.3 deg | met |
| Replica loop settled after enable | at most 2 us | 0.82 to 1.22 us | 0.51 to 1.12 us | met |
| Model frequency against the transistors (model) | at most 2% | 0.06 to 0.30% | | met |
| Period jitter from .noise, stretch (model) | at most 100 ps | 49.4 to 68.7 ps | | met (stretch) |
| Frequency-lock search, failed checks in its bench | 0 | 0 | | met |
| Frequency-lock search, unknown outputs after reset | 0 | 0 | | met |
| Frequency-lock search, violations after routing | 0 | 0 | | met |
| Frequency-lock search, worst slack, slow and fast, 5% derate | at least 0 ns | 0.158 and 0.118 ns (hold) | | met |

The best code lies within codes 3 to 28 at every corner (row trim_window), and the model's best code at typical is 15 (row model_code_typical). With the drawn core the untrimmed output frequency at code 16 is 4.08 MHz at typical. The trim code reaches 44/60 to 75/60 of the code-16 tail current, and the largest step between adjacent codes is 2.28%, or 2.48% on 30 fixed-seed mismatch samples (row trim_step_mismatch, schematic bias). With EN low the macro draws at most 0.07 uA (0.51 uA with fast transistors at 125 C and 1.98 V, row disabled_current_hot), the IREF pin sits at 14 mV or less, PH0 to PH3 sit at VSS and PH4 to PH7 at VDD, and no PH edge comes before the first valid cycle (row no_stray_edges, 0 at every corner). Thirteen crossed corners (slow and cold at the high supply, fast and hot, passives against transistors, sf and fs) are run outside CI by `make crossed`; the Design notes record them, with one case still open there (the replica loop at its floor with fast transistors and high resistors at -40 C).

Each drawn cell also passes its own configuration (kind analog, zero DRC errors in KLayout and Magic, LVS match with netgen) with one row on the extracted block, in the same run:

| Configuration | Row | Limit | Extracted |
|---|---|---|---|
| signoff/gp_ring.toml | quadrature error between O0 and O2, code 16 | at most 1.0 deg | 0.015 to 0.016 deg |
| signoff/gp_latch_ring.toml | spacing error from ideal quadrature clocks | at most 1.0 deg | 0.027 deg at worst |
| signoff/gp_replica_bias.toml | RDY after enable | at most 2.0 us | 0.53 to 0.81 us |

Four planted faults are caught in that run: the shields of O3P and O3N left out (the ring's quadrature row, every corner), the CK90 converter's inputs swapped (the macro leaves its rotation at typical), RSW entered 232 um long instead of 322 um (the model's typical trim code falls to 1) and the search's last step keeping the farther code (its bench fails). The design review's findings and the project's own rows are in doc/design_review.rst, the design as built in doc/design.rst, and the open items with their reasons in signoff/pending: the missed stretch spacing sigma and the crossed-corner case above, neither of which a locked row judges.

![Two cycles of the eight phases at typical, code 16 (extracted core, clean-clone run of c1d02ab)](doc/phases.png)

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and gotphase.sp with gp_oscillator and the macro |
| tb/ | ngspice benches |
| gotphase/ | the phase measurement, the trim search, the drift bench, the model, the search's Icarus benches, the datasheet generator and the studies |
| rtl/ | the frequency-lock search gp_fll, its oscillator model, its benches and the model's f(code) tables |
| flow/ | the OpenROAD flow script of gp_fll |
| layout/ | the layout script and the picture generator |
| tests/ | unit tests, synthetic cases, and the planted faults |
| signoff/ | the sign-off configurations (the macro and each drawn cell), the specification's limits and the open items |
| doc/ | datasheet, design review, design notes and plots |
