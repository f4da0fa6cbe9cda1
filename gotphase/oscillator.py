"""Oscillator runs for the trim search and the drift bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_MHZ = 4.0

# Enable rises at 0.1 us
ENABLE_AT = 0.1e-6

# Start of the model's ring measurements, which stop at their own time
MEASURE_FROM = 2.3e-6

# Window of a trim or drift point. The symmetric OTA drops its start-up tail
# unit at RDY, and VBL then still moved 2.41 mV between windows at 1.6-1.9 and
# 2.4-2.7 us at ss_125C_1v62, code 16 (extracted core), so the point starts at
# 2.3 us. The stop leaves room for five ring crossings down to 3.125 MHz.
POINT_FROM = 2.3e-6
POINT_STOP = 3.1e-6

# Transient step, the largest that moves the period by under 0.1% against half of it
STEP = 1e-9
RING_PERIODS = 4

# VBL may move at most this much between two windows of a measured point
SETTLED_V = 2e-3

# Search range and guard
FIRST_CODE = 16
LAST_CODE = 31
MAX_POINTS = 8

# Tail current in units of one code, ITAIL = (44 + code) x 100 nA
TAIL_OFFSET = 44


# Four converters on O0 and O2, each held low until RDY, with the latch ring's clock loads
CONVERTERS = """xck0 vdd 0 vbp rdy o0p o0n ck0 gp_d2s
xck90 vdd 0 vbp rdy o2p o2n ck90 gp_d2s
xck180 vdd 0 vbp rdy o0n o0p ck180 gp_d2s
xck270 vdd 0 vbp rdy o2n o2p ck270 gp_d2s
cck0 ck0 0 30f
cck90 ck90 0 30f
cck180 ck180 0 30f
cck270 ck270 0 30f
"""


class RunError(Exception):
    """A simulation failed or gave a figure that can't be trusted."""


def inputs():
    """Header and netlist that sign-off wrote for this corner and sample."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this through signoff") from None
    return header, netlist, Path(folder)


def stimulus(enable_at):
    """Supply, reference current, enable and trim pins, as the phases bench drives them."""
    bits = "\n".join(f"vtrim{bit} trim{bit}r 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}\n"
                     f"rtrim{bit} trim{bit}r trim{bit} 1k" for bit in range(5))
    return f""".param code=16
vdd vdd 0 {{vdd}}
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p
ven enable 0 pwl(0 0 {enable_at} 0 {enable_at + 5e-9} {{vdd}})
ren enable en 1k
{bits}
"""


def oscillator_deck(header, netlist, control):
    """gp_oscillator loaded by its four converters, with a control script."""
    return f"""* gotphase oscillator with converters
.include {header}
.include {netlist}
.include {ROOT}/cells/gotphase.sp
{stimulus(ENABLE_AT)}
xosc vdd 0 iref en trim4 trim3 trim2 trim1 trim0 enb vbp vbl rdy o0p o0n o1p o1n o2p o2n o3p o3n gp_oscillator
{CONVERTERS}
.control
set num_threads=1
save v(o0p) v(o0n) v(vbl)

* Vectors made before the first run live in the constant plot, so they
* survive every later run
{control}
.endc
.end
"""


def measure_point(label):
    """Control lines that run one point and echo its frequency and VBL drift."""
    early = (POINT_FROM - 0.3e-6, POINT_FROM)
    late = (POINT_STOP - 0.3e-6, POINT_STOP)
    return f"""  reset
  tran {STEP:g} {POINT_STOP} 0 {STEP:g}
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(o0p)=v(o0n) rise=1 td={POINT_FROM}
  meas tran tlast when v(o0p)=v(o0n) rise={RING_PERIODS + 1} td={POINT_FROM}
  meas tran vblearly avg v(vbl) from={early[0]} to={early[1]}
  meas tran vbllate avg v(vbl) from={late[0]} to={late[1]}
  let fout = 0
  if tfirst > 0 & tlast > tfirst
    let fout = {RING_PERIODS / 2} / (tlast - tfirst)
  end
  let drift = abs(vbllate - vblearly)
  echo "point {label} $&code $&fout $&drift $&vbllate"
"""


def search_control():
    """Search from code 16 for the code nearest the target; leaves the best in code."""
    target = TARGET_MHZ * 1e6
    return f"""let count = 0
let low = -1
let high = {LAST_CODE + 1}
let below = 0
let above = 0
let fout = 0
let drift = 0
let lastcode = 0
let lastfout = 0
let slope = 0
let estimate = 0
let best = 0
let found = 0
let searching = 1
let code = {FIRST_CODE}
while searching
  alterparam code = $&code
{measure_point("search")}
  let count = count + 1
  let searching = 0

  * Stop at a point without a frequency or a settled bias, so that it fails
  if fout > 0 & drift <= {SETTLED_V}

    * Keep the nearest codes measured on each side of the target
    if fout <= {target}
      let low = code
      let below = fout
    else
      let high = code
      let above = fout
    end

    * Stop once adjacent codes bracket the target, or at a range end
    if high = low + 1 | low = {LAST_CODE} | high = 0
      let found = 1
    else
      if count < {MAX_POINTS}
        let searching = 1

        * Estimate the first step from the tail current law and later ones
        * from the last two points, because the curve is sub-linear at the
        * fast end
        if count = 1
          let estimate = floor(({TAIL_OFFSET} + code) * {target} / fout - {TAIL_OFFSET} + 0.5)
        else
          let slope = (fout - lastfout) / (code - lastcode)
          if slope > 0
            let estimate = floor(code + ({target} - fout) / slope + 0.5)
          else
            let estimate = code
          end
        end

        * Keep the next code strictly between the bracketing codes
        if estimate < low + 1
          let estimate = low + 1
        end
        if estimate > high - 1
          let estimate = high - 1
        end
        let lastcode = code
        let lastfout = fout
        let code = estimate
      end
    end
  end
end

* Keep the nearer of the bracketing codes, the lower one on a tie
if found
  let best = low
  if low < 0
    let best = high
  end
  if low >= 0 & high <= {LAST_CODE}
    if abs(above - {target}) < abs(below - {target})
      let best = high
    end
  end
  let code = best
  alterparam code = $&code
  echo "best $&best"
else
  echo "stopped $&count"
end
"""


def run_ngspice(deck, folder, name):
    """Run one deck in the folder and return its log; any ngspice error fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path.name}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(error|fatal)\b|Timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice failed on {path.name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def points(log):
    """Every measured point of a log as (label, code, fout in MHz), each checked for a settled VBL."""
    found = []
    for label, code, fout, drift, vbl in re.findall(r"(?m)^point (\w+) (\S+) (\S+) (\S+) (\S+)\s*$", log):
        code, fout, drift = int(round(float(code))), float(fout) / 1e6, float(drift)
        if fout <= 0:
            raise RunError(f"{label} point at code {code}: the ring gave no frequency")
        if drift > SETTLED_V:
            raise RunError(f"{label} point at code {code}: VBL still moved {drift * 1e3:.2f} mV, so the bias had not settled")
        print(f"{label} code {code}: fout {fout:.4f} MHz, VBL {float(vbl):.4f} V, drift {drift * 1e3:.2f} mV", file=sys.stderr)
        found.append((label, code, fout))
    return found


def best_code(log):
    """The code that the search kept; a search that ran out of points fails."""
    match = re.search(r"(?m)^best (\S+)\s*$", log)
    if match:
        return int(round(float(match[1])))
    stopped = re.search(r"(?m)^stopped (\S+)\s*$", log)
    if stopped:
        raise RunError(f"the search did not bracket {TARGET_MHZ} MHz in {int(round(float(stopped[1])))} points")
    raise RunError("the search printed no best code")


def search_result(found, log):
    """Best code of a search log and its frequency in MHz, from the point that measured it."""
    code = best_code(log)
    measured = [fout for label, point_code, fout in found if label == "search" and point_code == code]
    if not measured:
        raise RunError(f"the best code {code} was never measured")
    return code, measured[-1]
