# gotphase

gotphase is an eight-phase 4 MHz clock macro on SKY130 for multiphase buck controllers. A replica-biased four-stage differential ring oscillator runs at 8 MHz, and four differential-to-CMOS converters turn its quadrature outputs into the clocks of a ring of four D-latches. The latch ring divides by two and can only run in one rotation order, so the eight outputs PH0 to PH7 come up 45 degrees apart after every start. A 5-bit trim code sets the frequency.

The divider follows the eight-phase divide-by-2 of Leung, "Design and Integration of a Single-chip 1-V CMOS IEEE 802.11a Transceiver" (Section 4.4.3.3). Each latch senses and stores on NMOS, pulls up on PMOS and stacks nothing but the clock device. Two things changed on the way to 1.8 V and a few megahertz:

- The LC oscillator that clocked the divider became a ring of symmetric-load delay cells with a replica bias, because an inductor for 8 MHz has no place on a clock macro. SKY130's standard PMOS threshold of up to 1.15 V leaves no room for a PMOS-loaded cell, so the cells take their input on lvt PMOS pairs and their load on native NMOS stacks, and the swing of about 0.76 V is referred to VSS. The native load is linear over the swing, so the replica's one point sets the delay, and row temp_drift under Results gives the frequency change over temperature. The pair wells sit on a bias that does not follow VDD, and row supply_drift gives the change over the supply range.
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
| EN | input | enable, active high, CMOS levels. Hold EN low until VDD is within 1.62 to 1.98 V. |
| TRIM4..TRIM0 | input | static binary trim code, CMOS levels, code 16 untrimmed |
| PH0..PH7 | output | 4 MHz, PHk lags PH0 by k x 45 degrees, rated for 200 fF each |

## Results

The core (gp_ring, gp_replica_bias and gp_latch_ring) is drawn by layout/core.py and simulated as extracted by Magic (capacitance only). gp_bias, the converters and the buffers stay schematic with estimated wire loads. Every figure below is from the extracted core in a clean-clone run of commit 3c94a98 (`bash .ci/run` with an empty HOME, 8 cores, exit status 0, SIGNOFF OPEN on the macro with its two missed rows listed and SIGNOFF PASS on the three drawn cells, 243 CPU minutes and 46 min of real time while a `make mismatch` run shared the machine), at the specification's four corners tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98 unless a row names fewer. A range spans the corners. The macro benches run at ngspice's reltol of 1e-3 with a 1 ns step (Design notes, Run time). The datasheet (doc/datasheet.rst) gives every row at every corner, and the Design notes give the attempts behind each open row.

| Row | Limit | Extracted core | Status |
|---|---|---|---|
| Output frequency at the best trim code | 4.00 MHz +-1.5% | 3.967 to 4.019 MHz (codes 15, 20, 25, 8) | met |
| Each adjacent spacing, code 16 | 45 +-2.5 deg | largest error 0.10 to 0.49 deg | met |
| Spacing mismatch sigma, code 16 | at most 0.8 deg | 0.674 deg (tt, 30 samples) | met |
| Largest spacing error on each of the 30 samples (spacing_mismatch) | at most 2.5 deg | 1.90 deg | met |
| Spacing mismatch sigma, stretch | at most 0.4 deg | 0.674 deg | unmet (stretch) |
| Start-up from EN to eight ordered phases | at most 4 us | 1.26 to 1.75 us | met |
| Frequency change over 1.62 to 1.98 V at a fixed code (supply_drift) | at most 4% | 2.05% (tt), 1.94% (ss), 2.04% (ff) | met |
| Frequency change between -40, 27 and 125 C at the code chosen at 27 C (temp_drift) | at most 6% | 4.16% (tt), 4.65% (ss), 2.78% (ff) | met |
| Supply current, typical, code 16 | at most 110 uA | 98.4 uA (11.6 uA of the limit left) | met |
| Eight outputs in rotation order | 1 | 1 | met |
| Replica loop phase margin, worst of codes 0, 16 and 31 | at least 60 deg | 62.7 to 75.8 deg | met |
| Replica loop settled after enable | at most 2 us | 1.04 to 1.58 us | met |
| Code 0 to 1 and back, code 31 to 30 and back (code_step): stray edges, rotation, spacing in every cycle, RDY after start-up | 0, 1, 42.5 to 47.5 deg, at least 0.7 VDD | 0, 1, 44.26 to 45.59 deg, 0.997 VDD | met |
| VREP - VREF at codes 0 and 31 (code_step_regulation) | at most 5 mV | -2.96 to 1.87 mV, and 10.05 mV at ss_125C_1v62, code 31 | unmet, pending |
| PH0 period under 50 mV of supply sine at 2.24 MHz (supply_ripple, tt) | at most 0.5% | 0.575%, spacings 44.46 to 45.51 deg | unmet, pending |
| Model frequency against the transistors (model) | at most 2% | 0.02 to 0.38% | met |
| Period jitter from .noise, stretch (model) | at most 100 ps | 42.5 to 62.1 ps | met (stretch) |
| Frequency-lock search: failed checks, unknown outputs after reset, violations after routing | 0 | 0 | met |

The best code lies within codes 3 to 28 at every corner (row trim_window). The trim DAC's largest step between adjacent codes is 2.27% (schematic bias). With EN low the macro draws at most 0.09 uA, and 0.95 uA with fast transistors at 125 C and 1.98 V (row disabled_current_hot, limit 1 uA). The three drawn cells pass their own configurations (zero DRC errors in KLayout and Magic, LVS match with netgen): the ring's quadrature error is 0.014 to 0.019 deg, the latch ring's spacing error 0.027 deg at worst and RDY comes 0.71 to 1.00 us after enable. The planted faults (the shields of O3P and O3N left out, the CK90 converter's inputs swapped, RSW 232 um long, the search's last step keeping the farther code) are run in the same configurations. On the drawn layout, tests/test_layout.py finds every diffusion and tap of the three cells enclosed by its nsdm or psdm implant by at least 0.125 um (rules nsd.5a and psd.5a, which those DRC runs do not report; unit tests of the clean-clone run of 1883204), and finds the places in the planted fault that ends the implants 0.1 um past the tap strips.

Over mismatch the spacing sigma is 0.674 deg at tt and 0.866 deg at ss_n40C_1v62 (29 of 30 samples, `make mismatch`), against the plan's targets of 0.5 and 0.55 deg. The converter change that gave 0.427 deg at tt on its own branch did not carry into the merged design, and the cause is open. The supply current leaves 11.6 uA of the specification's 110 uA before the top level's wires are drawn.

What stays open is listed in signoff/pending with its reason: the code_step regulation at code 31 at the hot, low-supply corners, the supply ripple row and its target, the spacing targets over mismatch, the crossed corners' code ends, the unfinished `make mismatch` corners, and the parts not built yet (the modes of gp_fll, the drawn top level).

![Two cycles of the eight phases at typical, code 16 (extracted core, clean-clone run of 3c94a98)](doc/phases.png)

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
