"""Model of frequency, spacing and jitter from block runs"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

from gotphase import oscillator

ROOT = oscillator.ROOT
TARGET_HZ = oscillator.TARGET_MHZ * 1e6
CODES = 32
UNTRIMMED = 16
STAGES = 4

# Crossings of one output period: two ring periods of eight stage crossings each
STAGE_CROSSINGS = 2 * 2 * STAGES

# Noise below the output frequency moves both edges of a period alike, so
# period jitter integrates from there
NOISE_FROM_HZ = 4e6
NOISE_TO_HZ = 1e11

# Converter input offset range searched for its trip point
TRIP_SPAN_V = 0.05

# Ring stage 1 of gp_ring, the stage whose inputs and loads are all unclamped
STAGE_DEVICES = re.compile(r"^x(tail|inp|inn|dioa|diob|vbla|vblb|hold)1[pn]?\s", re.I)

# RDY must be high in the ring runs, so its inverter draws nothing and the ring's
# supply current is its four tails
RDY_HIGH_V = 1.5

# Codes of the three ring runs. The lowest is 8 because the five-transistor
# OTA could not run code 0 at ss_n40C_1v62; the fit was kept when the
# symmetric OTA removed that floor.
RING_CODES = (8, 20, 31)

# Stop of the ring runs, late enough for four ring periods at the lower code
RING_STOP = 3.4e-6

# Wire load of a schematic ring output
SCHEMATIC_NODE_F = 5e-15


class ModelError(Exception):
    """A block run or its output can't give a trustworthy model."""


# Block decks

def bias_deck(header, netlist):
    """The bias bench on sign-off's netlist; it writes ITAIL at every code to itail.txt."""
    deck = (ROOT / "tb/bias.sp").read_text()
    deck, count = re.subn(r"(?m)^\.include cells/gp_bias\.sp$", f".include {header}\n.include {netlist}", deck)
    if count != 1:
        raise ModelError("tb/bias.sp no longer has one '.include cells/gp_bias.sp' line")
    return deck


def ring_deck(header, netlist, currents):
    """gp_replica_bias and gp_ring with their converters, the tails set by a bench diode at each current."""
    points = "\n".join(ring_point(index, current) for index, current in enumerate(currents))
    return f"""* gp_ring stage delay against tail current for the model
.include {header}
.include {netlist}
{oscillator.stimulus(oscillator.ENABLE_AT)}
xbias vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbtbias vbp isw gp_bias
cvbtbias vbtbias 0 20f
cvbp vbp 0 20f
cisw isw 0 5f
cenb enb 0 10f

* Set the tails from a bench diode of the bias cell's VBT size, switched on
* with EN as the bias cell's VBT is, because a tail current ahead of ENB
* leaves the replica stuck with VBL at VSS
.param iforce=6u
iforce vbt 0 pwl(0 0 {oscillator.ENABLE_AT} 0 {oscillator.ENABLE_AT + 5e-9} {{iforce}})
xforce vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvbt vbt 0 20f

* Copy a tail with its drain at 1.0 V, as the bias bench measures ITAIL
xcopy copy vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcopy copy 0 1.0

xreplica vdd 0 vbt vbp isw enb vbl vw rdy vrep vrep gp_replica_bias
crdy rdy 0 5f
cvbl vbl 0 5f
cvw vw 0 5f

* Feed the ring through its own supply source to take its tail current
vring vdd vddring 0
xring vddring 0 vbt vbl vw rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_ring
co0p o0p 0 5f
co0n o0n 0 5f
co1p o1p 0 5f
co1n o1n 0 5f
co2p o2p 0 5f
co2n o2n 0 5f
co3p o3p 0 5f
co3n o3n 0 5f
{oscillator.CONVERTERS}
.control
set num_threads=1
save v(vdd) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(ck0) v(ck90) v(ck180) v(vbl) v(vw) v(isw) v(rdy) i(vring) i(vcopy)
{points}
.endc
.end
"""


def ring_point(index, current):
    """Control lines that run the ring at one tail current and echo its timing."""
    start, stop = oscillator.MEASURE_FROM, RING_STOP
    return f"""echo "model: ring at {current * 1e6:.4f} uA"
alterparam iforce = {current:.6e}
reset
tran {oscillator.STEP:g} {stop} 0 {oscillator.STEP:g}
let d0 = v(o0p) - v(o0n)
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let s0 = deriv(d0)
let s1 = deriv(d1)
let sck = deriv(v(ck0))
let half = 0.5*mean(v(vdd))
let t0a = -1
let t0b = -1
let t0f = -1
let t1a = -1
let t2a = -1
let tck0 = -1
let tck90 = -1
let tck180 = -1
meas tran t0a when d0=0 rise=1 td={start}
meas tran t0b when d0=0 rise={oscillator.RING_PERIODS + 1} td={start}
meas tran t0f when d0=0 fall=1 td=$&t0a
meas tran t1a when d1=0 rise=1 td=$&t0a
meas tran t2a when d2=0 rise=1 td=$&t0a
meas tran tck0 when v(ck0)=$&half rise=1 td=$&t0a
meas tran tck90 when v(ck90)=$&half rise=1 td=$&t0a
meas tran tck180 when v(ck180)=$&half rise=1 td=$&t0a
meas tran slope find s1 when d1=0 rise=1 td=$&t0a
meas tran slope0 find s0 when d0=0 rise=1 td=$&t0a
meas tran ckslope find sck when v(ck0)=$&half rise=1 td=$&t0a
meas tran vcross find v(o1p) when d1=0 rise=1 td=$&t0a
meas tran vcross0 find v(o0p) when d0=0 rise=1 td={start}
meas tran itail avg i(vring) from=$&t0a to=$&t0b
meas tran vbl avg v(vbl) from=$&t0a to=$&t0b
meas tran vw avg v(vw) from=$&t0a to=$&t0b
meas tran vref avg v(isw) from=$&t0a to=$&t0b
meas tran icopy avg i(vcopy) from=$&t0a to=$&t0b
meas tran vrdy avg v(rdy) from=$&t0a to=$&t0b
let iring = itail/{STAGES}
echo "ring {index} {current:.6e} $&t0a $&t0b $&t0f $&t1a $&t2a $&tck0 $&tck90 $&tck180 $&slope $&ckslope $&vcross $&vcross0 $&iring $&vbl $&vw $&vref $&icopy $&slope0 $&vrdy"
destroy all
"""


def stage_subcircuit():
    """Ring stage 1 of the gp_ring schematic as a subcircuit of its own."""
    lines = [line for line in (ROOT / "cells/gp_ring.sp").read_text().split("\n") if STAGE_DEVICES.match(line)]
    if len(lines) != 13:
        raise ModelError(f"cells/gp_ring.sp gave {len(lines)} devices for ring stage 1, not 13")
    body = "\n".join(line.split("$")[0].rstrip() for line in lines)
    return f".subckt model_stage VDD VSS VBT VBL VW O0P O0N O1P O1N\n{body}\n.ends model_stage\n"


def node_capacitance(netlist, node="O1P"):
    """Extracted capacitance on a gp_ring output, or None when gp_ring is a schematic."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt gp_ring\b.*?^\.ends", text)
    if not match:
        raise ModelError("the netlist has no gp_ring subcircuit")
    total = 0.0
    found = False
    for line in match[0].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and node in (words[1], words[2]):
            total += spice_number(words[3])
            found = True
    return total if found else None


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?\w*", word, re.I)
    if not match:
        raise ModelError(f"can't read the capacitance {word!r}")
    unit = (match[2] or "").lower()
    return float(match[1]) * (1e6 if unit == "meg" else scale.get(unit, 1.0))


def noise_deck(header, netlist, bias, node_f, converter_band):
    """.noise of ring stage 1 at its crossing and of gp_d2s at its trip point."""
    return f"""* Noise of a ring stage and a converter at the crossing
.include {header}
.include {netlist}
{stage_subcircuit()}
vdd vdd 0 {{vdd}}

* Bias the stage as the ring runs at code 16
itail vbt 0 dc {bias['ivbt']:.6e}
xforce vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvbt vbt 0 100p
vvbl vbl 0 dc {bias['vbl']:.6f}
vvw vw 0 dc {bias['vw']:.6f}
vinp o0p 0 dc {bias['vcross']:.6f} ac 1
vinn o0n 0 dc {bias['vcross']:.6f}
xstage vdd 0 vbt vbl vw o0p o0n o1p o1n model_stage
xnext vdd 0 vbt vbl vw o1p o1n o2p o2n model_stage
co1p o1p 0 {node_f:.6e}
co1n o1n 0 {node_f:.6e}
co2p o2p 0 {node_f:.6e}
co2n o2n 0 {node_f:.6e}

* Bias the converter from a bench VBP diode and drive it at the ring's crossing
ivbp vbpn 0 dc 1u
xvbp vbpn vbpn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvbp vbpn 0 100p
vckp ckp 0 dc {bias['vcross0']:.6f}
vckn ckn ckp dc 0 ac 1
xck vdd 0 vbpn vdd ckp ckn ck gp_d2s
cck ck 0 30f

.options sparse
.control
set num_threads=1
echo "model: stage noise"
noise v(o1p,o1n) vinp dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}
setplot noise2
let stage_vn = onoise_total
echo "stagenoise $&stage_vn"
echo "model: converter trip point"
dc vckn -{TRIP_SPAN_V} {TRIP_SPAN_V} 0.2m
let half = 0.5*mean(v(vdd))
let trip = -1
meas dc trip when v(ck)=$&half cross=1
echo "trip $&trip"
if trip > -1
  alter vckn dc = $&trip
  op
  echo "tripck $&v(ck)"
  noise v(ck) vckn dec 20 {NOISE_FROM_HZ:g} {converter_band:.6g}
  setplot noise4
  let conv_vn = inoise_total
  echo "convnoise $&conv_vn"
end
.endc
.end
"""


# Readers of the block runs

def read_bias(path):
    """ITAIL in amperes at every code, from the bias bench's itail.txt."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(lines[0].split()) != 2 or len(rows) != CODES or any(len(row) != 2 for row in rows):
        raise ModelError(f"{path} is not a table of {CODES} codes with one current each")
    try:
        codes = [round(float(row[0])) for row in rows]
        itail = [float(row[1]) * 1e-6 for row in rows]
    except ValueError:
        raise ModelError(f"{path} has a value that is not a number") from None
    if codes != list(range(CODES)) or min(itail) <= 0:
        raise ModelError(f"{path} has codes out of order or a current that is not positive")
    return itail


RING_FIELDS = ("index", "current", "t0a", "t0b", "t0f", "t1a", "t2a", "tck0", "tck90", "tck180", "slope", "ckslope",
               "vcross", "vcross0", "iring", "vbl", "vw", "vref", "icopy", "slope0", "vrdy")


def read_ring(log, count):
    points = []
    for line in re.findall(r"(?m)^ring .*$", log):
        words = line.split()[1:]
        if len(words) != len(RING_FIELDS):
            raise ModelError(f"garbled ring line: {line.strip()[:80]!r}")
        try:
            point = dict(zip(RING_FIELDS, map(float, words)))
        except ValueError:
            raise ModelError(f"ring line with a value that is not a number: {line.strip()[:80]!r}") from None
        times = [point[name] for name in ("t0a", "t0b", "t0f", "t1a", "t2a", "tck0", "tck90", "tck180")]
        if min(times) <= 0 or not point["t0a"] < point["t1a"] < point["t2a"] < point["t0f"] < point["t0b"]:
            raise ModelError(f"ring point {int(point['index'])}: the crossings are missing or out of order")
        if min(point["slope"], point["slope0"], point["ckslope"], point["iring"], point["icopy"]) <= 0:
            raise ModelError(f"ring point {int(point['index'])}: a slope or a current is not positive")
        if point["vrdy"] < RDY_HIGH_V:
            raise ModelError(f"ring point {int(point['index'])}: RDY sat at {point['vrdy']:.3f} V, so the ring's supply current is not its tails' alone")
        points.append(point)
    if len(points) != count:
        raise ModelError(f"the ring run gave {len(points)} points, not {count}")
    return points


def read_noise(log):
    values = {}
    for name in ("stagenoise", "trip", "tripck", "convnoise"):
        match = re.search(rf"(?m)^{name} (\S+)\s*$", log)
        if not match:
            raise ModelError(f"the noise run printed no {name}")
        values[name] = float(match[1])
    if values["trip"] == -1 or values["stagenoise"] <= 0 or values["convnoise"] <= 0:
        raise ModelError("the noise run found no converter trip point or no noise")
    return values


# The model

def stage_delay(point):
    """Mean stage delay of a ring run, a ring period over its eight crossings."""
    return (point["t0b"] - point["t0a"]) / oscillator.RING_PERIODS / (2 * STAGES)


def delay_law(points):
    """Stage delay td = t0 + Q / ITAIL + R / ITAIL^2 through the three ring runs.

    Q / ITAIL is the linear load's k C VSW / ITAIL. R takes the load's departure
    from linear where VBL is low, which the slow, cold corner reaches at low codes.
    """
    inverse = [1 / point["iring"] for point in points]
    matrix = numpy.array([[1.0, value, value ** 2] for value in inverse])
    return tuple(float(value) for value in numpy.linalg.solve(matrix, [stage_delay(point) for point in points]))


def delay(law, itail):
    offset, charge, square = law
    return offset + charge / itail + square / itail ** 2


def interpolate(points, key, itail):
    """A ring run's value at a bias-bench tail current, linear between the two nearest runs."""
    ordered = sorted(points, key=lambda point: point["icopy"])
    low, high = ordered[0], ordered[1]
    for low, high in zip(ordered, ordered[1:]):
        if itail <= high["icopy"]:
            break
    share = (itail - low["icopy"]) / (high["icopy"] - low["icopy"])
    return low[key] + share * (high[key] - low[key])


def frequencies(itail, points, law):
    """Output frequency at every code, f = 1 / (16 td)."""
    return [1 / (2 * 2 * STAGES * delay(law, interpolate(points, "iring", current))) for current in itail]


def best_code(curve):
    return min(range(len(curve)), key=lambda code: abs(curve[code] - TARGET_HZ))


def largest_step_pct(curve):
    return max(100 * abs(curve[code + 1] - curve[code]) / curve[code] for code in range(len(curve) - 1))


def spacing_errors_deg(point):
    """Spacing errors at the output from the ring's crossing times and the converters' delays."""
    ring_period = (point["t0b"] - point["t0a"]) / oscillator.RING_PERIODS
    degrees = 360 / (2 * ring_period)
    ck0, ck90, ck180 = point["tck0"], point["tck90"], point["tck180"]
    return [(ck90 - ck0) * degrees - 45, (ck180 - ck90) * degrees - 45]


def duty_pct(point):
    return 100 * (point["t0f"] - point["t0a"]) / ((point["t0b"] - point["t0a"]) / oscillator.RING_PERIODS)


def jitter(noise, stage_slope, input_slope):
    """Period jitter from the crossings of one output period, each rms noise over its slope."""
    stage = noise["stagenoise"] / stage_slope
    converter = noise["convnoise"] / input_slope
    return math.sqrt(STAGE_CROSSINGS * stage ** 2 + 2 * converter ** 2), stage, converter


def write_table(path, corner, curve):
    lines = [f"# frequency against trim code at {corner}, model",
             "# generated by the model bench (python3 -m gotphase.model, written into rtl/tables by make tables); do not edit",
             *(f"{code} {frequency:.6e}" for code, frequency in enumerate(curve))]
    Path(path).write_text("\n".join(lines) + "\n")


def reference_control():
    """The oscillator at code 16, measured as the trim search measures a point."""
    return f"""let code = {UNTRIMMED}
alterparam code = {UNTRIMMED}
{oscillator.measure_point("reference")}"""


def run(header, netlist, folder):
    figures = {}

    # Run the bias bench over every code
    print("model: bias run", file=sys.stderr)
    oscillator.run_ngspice(bias_deck(header, netlist), folder, "bias")
    itail = read_bias(folder / "itail.txt")

    # Run the ring at the tail currents of the ring codes
    print("model: ring runs", file=sys.stderr)
    currents = [itail[code] for code in RING_CODES]
    points = read_ring(oscillator.run_ngspice(ring_deck(header, netlist, currents), folder, "ring"), len(currents))
    law = delay_law(points)
    curve = frequencies(itail, points, law)
    vref = sum(point["vref"] for point in points) / len(points)

    # Run the noise at code 16
    print("model: noise run", file=sys.stderr)
    current = itail[UNTRIMMED]
    bias = {key: interpolate(points, key, current) for key in ("vbl", "vw", "vcross", "vcross0")}
    bias["ivbt"] = interpolate(points, "current", current)
    extracted = node_capacitance(netlist)
    node_f = extracted if extracted is not None else SCHEMATIC_NODE_F
    delay = interpolate(points, "tck0", current) - interpolate(points, "t0a", current)
    deck = noise_deck(header, netlist, bias, node_f, 1 / (2 * delay))
    noise = read_noise(oscillator.run_ngspice(deck, folder, "noise"))
    period_jitter, stage_jitter, converter_jitter = jitter(
        noise, interpolate(points, "slope", current), interpolate(points, "slope0", current))

    # Run the transistor reference at code 16
    print("model: transistor reference", file=sys.stderr)
    deck = oscillator.oscillator_deck(header, netlist, reference_control())
    found = oscillator.points(oscillator.run_ngspice(deck, folder, "reference"))
    if len(found) != 1:
        raise ModelError(f"the reference run gave {len(found)} points, not 1")
    reference_hz = found[0][2] * 1e6

    write_table(folder / "table.txt", folder.name, curve)
    spacing = [error for point in points for error in spacing_errors_deg(point)]
    figures["freq_error_pct"] = 100 * abs(curve[UNTRIMMED] - reference_hz) / reference_hz
    figures["jitter_ps"] = period_jitter * 1e12
    figures["reference_mhz"] = reference_hz / 1e6
    figures["f_code0_mhz"] = curve[0] / 1e6
    figures["f_code16_mhz"] = curve[UNTRIMMED] / 1e6
    figures["f_code31_mhz"] = curve[CODES - 1] / 1e6
    figures["code"] = best_code(curve)
    figures["step_max_pct"] = largest_step_pct(curve)
    iring = interpolate(points, "iring", current)
    figures["ceff_ff"] = (law[1] + 2 * law[2] / iring) / vref * 1e15
    figures["delay_offset_ns"] = law[0] * 1e9
    figures["spacing_error_deg"] = max(spacing, key=abs)
    figures["duty_pct"] = max((duty_pct(point) for point in points), key=lambda value: abs(value - 50))
    figures["converter_delay_ns"] = delay * 1e9
    figures["stage_jitter_ps"] = stage_jitter * 1e12
    figures["converter_jitter_ps"] = converter_jitter * 1e12
    figures["node_ff"] = node_f * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gotphase.model", description="Model of the oscillator from block runs.")
    parser.add_argument("--tables", nargs=2, metavar=("RUNS", "OUT"),
                        help="copy table.txt of every corner's model run under RUNS into OUT as CORNER.txt")
    args = parser.parse_args(argv)
    if args.tables:
        return copy_tables(Path(args.tables[0]), Path(args.tables[1]))
    try:
        header, netlist, folder = oscillator.inputs()
        figures = run(header, netlist, folder)
    except (oscillator.RunError, ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def copy_tables(runs, out):
    tables = sorted(runs.glob("*/table.txt"))
    if not tables:
        print(f"model: error: no table.txt under {runs}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for table in tables:
        corner = table.parent.name
        rows = [line.split() for line in table.read_text().split("\n") if line.strip() and not line.startswith("#")]
        try:
            good = len(rows) == CODES and all(len(row) == 2 and int(row[0]) == code for code, row in enumerate(rows))
            curve = [float(row[1]) for row in rows]
        except ValueError:
            good = False
        if not good:
            print(f"model: error: {table} is not a table of {CODES} codes", file=sys.stderr)
            return 1
        write_table(out / f"{corner}.txt", corner, curve)
        print(f"model: wrote {out / corner}.txt", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
