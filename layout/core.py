"""Drawn core of gotphase"""

import argparse
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# GDS layers of sky130
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvi": (75, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
}

# Drawing rules in um, each with a little margin over the kit's
SD = 0.30               # source or drain length, licon centred 0.15 from the outer edge
ENDCAP = 0.15
STRAP_GAP = 0.10        # poly strap above the diffusion
STRAP = 0.27
COLUMN = 0.45           # riser pitch, a 0.28 via pad and 0.17 of space
RISER = 0.28            # at a via; the wire between vias is narrower
WIRE = 0.14
TRACK = 0.34
TRACK_PITCH = 0.64
SHIELD_PITCH = 0.94     # a shielded track keeps 0.6 from its shields, which halves its side capacitance
TAP_HEIGHT = 0.41
TAP_GAP = 0.45
TAP_INSET = 0.10        # a tap strip ends this far inside its unit
IMPLANT = 0.15          # nsdm or psdm past the ends and the lower edge of a tap strip, over the kit's 0.125 (nsd.5a, psd.5a)
ROW_GAP = 0.35
WELL_MARGIN = 0.25
WELL_GAP = 1.5          # extra space where a row changes well, n-wells of two nets 1.27 apart
UNIT_GAP = 1.6          # keeps n-wells of two nets 1.27 apart
LEFT = 0.6              # room left of a turned device for its source-drain join
TURN = 3.0              # gates this long are turned, so a row stays narrow
MIN_WIDTH = {"sky130_fd_pr__nfet_05v0_nvt": 1.0}


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def mos(self):
        return "fet" in self.model

    def value(self, key, default=None):
        return float(self.params[key]) if key in self.params else default


CELLS = ROOT / "cells"


def read_cell(cell):
    """Ports and devices of one subcircuit file."""
    text = (CELLS / f"{cell}.sp").read_text()
    lines, joined = text.splitlines(), []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    ports, devices, inside = None, [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0].lower() == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if any(float(params.get(key, 1)) != 1 for key in ("m", "nf")):
                raise SystemExit(f"layout: {words[0]} in {cell} has m or nf, which the script does not draw; write separate instances")
            devices.append(Device(words[0], plain[:-1], plain[-1], params))
    if ports is None:
        raise SystemExit(f"layout: no subcircuit {cell} in cells/{cell}.sp")
    return ports, devices


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        to = lambda value: int(round(snap(value) * 1000))
        self.cell.shapes(self.index[layer]).insert(db.Box(to(min(x1, x2)), to(min(y1, y2)), to(max(x1, x2)), to(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(string, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high."""
    count = max(1, int(math.floor((high - low - size) / pitch + 1e-9)) + 1)
    first = (low + high) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


def contact_strip(canvas, x, y1, y2):
    """licon, li, mcon and met1 over one source or drain, with room for a via at the top."""
    for y in spread(y1 + 0.065, y2 - 0.065, 0.17, 0.34):
        canvas.square("licon", x, y, 0.17)
    cuts = spread(y1 + 0.065, y2 - 0.065, 0.17, 0.34)
    low, high = cuts[0] - 0.085 - 0.09, cuts[-1] + 0.085 + 0.09
    canvas.box("li", x - 0.085, low, x + 0.085, high)
    for y in spread(low, high, 0.17, 0.36):
        canvas.square("mcon", x, y, 0.17)
    top = max(high + 0.06, low + 0.40)
    canvas.box("met1", x - 0.13, low - 0.06, x + 0.13, top)
    return top - 0.085 - 0.075


def contact_row(canvas, y, x1, x2):
    """licon, li, mcon and met1 across the end of a turned device."""
    cuts = spread(x1 + 0.065, x2 - 0.065, 0.17, 0.34)
    for x in cuts:
        canvas.square("licon", x, y, 0.17)
    low, high = cuts[0] - 0.085 - 0.09, cuts[-1] + 0.085 + 0.09
    canvas.box("li", low, y - 0.085, high, y + 0.085)
    for x in spread(low, high, 0.17, 0.36):
        canvas.square("mcon", x, y, 0.17)
    return low, high


class Mos:
    """One finger of one orientation for every copy of a device.

    Short devices have their gate pad right of the drain, longer ones over the middle of the
    gate, and long ones are turned, source below and drain above, so a row stays narrow.
    """

    def __init__(self, device, width, length):
        self.device, self.w, self.l = device, width, length
        nets = mos_nets(device)
        self.style = "turned" if length >= TURN else "centre" if length >= 0.6 else "side"
        self.joins = {key for key, same in (("d", nets["d"] == nets["s"]), ("g", nets["g"] == nets["d"])) if same}

    def columns(self, x0):
        if self.style == "turned":
            xs = x0 + LEFT + self.w / 2
            xd = xs + COLUMN
            return {"s": xs, "d": xd, "g": max(xd + COLUMN, x0 + LEFT + self.w + 0.33)}
        xs = x0 + 0.15
        xd = x0 + SD + self.l + 0.15
        return {"s": xs, "d": xd, "g": xd + COLUMN if self.style == "side" else x0 + SD + self.l / 2}

    def risers(self, x0):
        """Columns that carry a riser, by net; a drain joined to its source or gate has none."""
        nets, columns = mos_nets(self.device), self.columns(x0)
        keys = ["s"] + (["d"] if "d" not in self.joins else []) + (["g"] if "g" not in self.joins else [])
        return [(columns[key], nets[key]) for key in keys]

    def pitch(self):
        if self.style == "turned":
            return self.columns(0.0)["g"] + 0.6
        return 2 * SD + self.l + (COLUMN + 0.30 if self.style == "side" else 0.30)

    def diffusion(self):
        return 2 * SD + self.l if self.style == "turned" else self.w

    def height(self):
        if self.style == "turned":
            return 2 * SD + self.l + 0.05
        if self.style == "centre":
            return self.w + 0.33 + 0.16 + (0.66 if "d" in self.joins else 0.0)
        return self.w + STRAP_GAP + STRAP + 0.03

    def pad(self, canvas, x, y):
        canvas.square("licon", x, y, 0.17)
        canvas.square("npc", x, y, 0.37)
        canvas.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        canvas.square("mcon", x, y, 0.17)
        canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def draw(self, canvas, x0, y0):
        if self.style == "turned":
            return self.draw_turned(canvas, x0, y0)
        w, l = self.w, self.l
        x1 = x0 + 2 * SD + l
        canvas.box("diff", x0, y0, x1, y0 + w)
        columns = self.columns(x0)
        if self.style == "side":
            yc = y0 + w + STRAP_GAP + STRAP / 2
            canvas.box("poly", x0 + SD, y0 - ENDCAP, x0 + SD + l, y0 + w + STRAP_GAP + STRAP)
            canvas.box("poly", x0 + SD, y0 + w + STRAP_GAP, columns["g"] + 0.165, y0 + w + STRAP_GAP + STRAP)
        else:
            # Keep the pad's licon 0.235 clear of p diffusion
            yc = y0 + w + 0.33
            canvas.box("poly", x0 + SD, y0 - ENDCAP, x0 + SD + l, yc + 0.135)
        self.pad(canvas, columns["g"], yc)
        vias = {"g": yc}
        for key in ("s", "d"):
            vias[key] = contact_strip(canvas, columns[key], y0, y0 + w)
        if "lvt" in self.device.model or "nvt" in self.device.model:
            canvas.box("lvtn", x0 - 0.18, y0 - 0.18 - ENDCAP, x1 + 0.18, y0 + w + 0.18)

        # Join terminals of one net in met1, so they share a riser
        if "d" in self.joins:
            bar = yc if self.style == "side" else yc + 0.5
            canvas.box("met1", columns["s"] - 0.13, y0 + w - 0.2, columns["s"] + 0.13, bar + 0.16)
            canvas.box("met1", columns["d"] - 0.13, y0 + w - 0.2, columns["d"] + 0.13, bar + 0.16)
            canvas.box("met1", columns["s"] - 0.13, bar - 0.16, columns["d"] + 0.13, bar + 0.16)
        if "g" in self.joins:
            canvas.box("met1", columns["d"] - 0.13, y0 + w - 0.2, columns["d"] + 0.13, yc + 0.16)
            canvas.box("met1", min(columns["d"], columns["g"]) - 0.13, yc - 0.16, max(columns["d"], columns["g"]) + 0.13, yc + 0.16)
        return {key: (columns[key], vias[key]) for key in columns if key not in self.joins}

    def draw_turned(self, canvas, x0, y0):
        w, l = self.w, self.l
        columns = self.columns(x0)
        x0 += LEFT
        top = y0 + 2 * SD + l
        canvas.box("diff", x0, y0, x0 + w, top)
        gate = y0 + SD + l / 2
        canvas.box("poly", x0 - ENDCAP, y0 + SD, columns["g"] + 0.165, y0 + SD + l)
        self.pad(canvas, columns["g"], gate)
        ys, yd = y0 + 0.15, top - 0.15
        for y, key in ((ys, "s"), (yd, "d")):
            low, high = contact_row(canvas, y, x0, x0 + w)
            canvas.box("met1", min(low - 0.06, columns[key] - 0.13), y - 0.16, max(high + 0.06, columns[key] + 0.13), y + 0.16)
        if "lvt" in self.device.model or "nvt" in self.device.model:
            canvas.box("lvtn", x0 - 0.18 - ENDCAP, y0 - 0.18, x0 + w + 0.18, top + 0.18)

        # Join the ends on the left, and the drain to the pad on the right
        if "d" in self.joins:
            canvas.box("met1", x0 - 0.56, ys - 0.16, x0 - 0.30, yd + 0.16)
            canvas.box("met1", x0 - 0.56, ys - 0.16, x0 + 0.1, ys + 0.16)
            canvas.box("met1", x0 - 0.56, yd - 0.16, x0 + 0.1, yd + 0.16)
        if "g" in self.joins:
            canvas.box("met1", columns["d"] - 0.13, gate - 0.16, columns["d"] + 0.13, yd + 0.16)
            canvas.box("met1", columns["d"] - 0.13, gate - 0.16, columns["g"] + 0.13, gate + 0.16)
        vias = {"s": ys, "d": yd, "g": gate}
        return {key: (columns[key], vias[key]) for key in columns if key not in self.joins}


def split(device):
    """Two halves of a device, or the whole device where a half would fall under the model's width."""
    w, l = device.value("w"), device.value("l")
    least = MIN_WIDTH.get(device.model, 0.42)
    if w / 2 >= least - 1e-9:
        return [Mos(device, snap(w / 2), l), Mos(device, snap(w / 2), l)]
    return [Mos(device, w, l)]


class Dummy(Device):
    def __init__(self, like, tie):
        super().__init__(like.name + "_dummy", [tie] * 4, like.model, like.params)
        self.like = like


def spacing_kind(device):
    """Rows keep the spacing of the device that a dummy copies, so a dummy unit matches its neighbours."""
    device = getattr(device, "like", device)
    return device.pmos, mos_nets(device)["b"], thick(device)


def thick(device):
    return "05v0" in device.model or "g5v0" in device.model


class Row:
    """Devices side by side; a row with no parts keeps the place of one that its twin sub-unit holds."""

    def __init__(self, key, parts, ghost=None):
        self.key, self.parts, self.ghost = key, parts, ghost

    @property
    def sample(self):
        return self.parts[0] if self.parts else self.ghost

    def height(self):
        return max(part.height() for part in (self.parts or [self.ghost]))


def mos_nets(device):
    drain, gate, source, bulk = device.nets
    return {"d": drain, "g": gate, "s": source, "b": bulk}


def fits(part, x, used):
    """Number of risers shared with a column of the same net, or None where a riser would clash."""
    shared = 0
    for column, net in part.risers(x):
        for other, owner in used:
            if abs(column - other) < 1e-6 and net == owner:
                shared += 1
            elif abs(column - other) < COLUMN - 1e-6:
                return None
    return shared


def place(part, cursor, used):
    """The leftmost free place at or after cursor, or a little further where a riser can share a column."""
    x = cursor
    for _ in range(4000):
        if fits(part, x, used) is not None:
            break
        x = snap(x + 0.05)
    else:
        raise SystemExit(f"layout: no free column for {part.device.name}")
    best, score = x, fits(part, x, used)
    offsets = [(column - cursor, net) for column, net in part.risers(cursor)]
    for other, owner in used:
        for offset, net in offsets:
            candidate = snap(other - offset)
            if net == owner and cursor - 1e-6 <= candidate <= x + 3.0:
                found = fits(part, candidate, used)
                if found is not None and (found > score or (found == score and candidate < best)):
                    best, score = candidate, found
    return best


class Unit:
    """A stack of rows, one kind of device in each row."""

    def __init__(self, label, rows):
        self.label, self.rows = label, rows

    def build(self, canvas, x0, y0, risers):
        taps = []
        for row in self.rows:
            if not row.parts:
                continue
            net = mos_nets(row.parts[0].device)["b"]
            if net not in taps:
                taps.append(net)
        tap_columns = {net: x0 + 0.3 + n * COLUMN for n, net in enumerate(taps)}
        used = [(x, net) for net, x in tap_columns.items()]
        start = x0 + 0.3 + len(taps) * COLUMN + 0.3

        # Place the widest rows first, so narrow devices fill the columns between their terminals
        spots_of, right = {}, start
        for row in sorted((row for row in self.rows if row.parts), key=lambda row: -sum(part.pitch() for part in row.parts)):
            cursor, spots = start, []
            for part in row.parts:
                x = place(part, cursor, used)
                used.extend(part.risers(x))
                spots.append((part, x))
                cursor = x + part.pitch()
            spots_of[id(row)] = spots
            right = max(right, cursor)

        # Stack the rows
        placed, y, previous = [], y0, None
        for row in self.rows:
            kind = spacing_kind(row.sample.device)
            if previous is not None and kind != previous:
                y += WELL_GAP
            previous = kind
            if row.parts:
                placed.append((row, kind, y, spots_of[id(row)]))
            y += TAP_HEIGHT + TAP_GAP + row.height() + ROW_GAP
        x1 = right + 0.2

        # Draw each row with its tap strip
        wells, oxide = [], []
        for row, _, ytap, spots in placed:
            pmos, bulk = row.parts[0].device.pmos, mos_nets(row.parts[0].device)["b"]
            ydev = ytap + TAP_HEIGHT + TAP_GAP
            top = ydev + max(part.height() for part in row.parts)
            middle = ytap + TAP_HEIGHT + TAP_GAP / 2
            canvas.box("tap", x0 + TAP_INSET, ytap, x1 - TAP_INSET, ytap + TAP_HEIGHT)
            for x in spread(x0 + TAP_INSET + 0.12, x1 - TAP_INSET - 0.12, 0.17, 0.34):
                canvas.square("licon", x, ytap + TAP_HEIGHT / 2, 0.17)
            canvas.box("li", x0 + TAP_INSET, ytap + TAP_HEIGHT / 2 - 0.085, x1 - TAP_INSET, ytap + TAP_HEIGHT / 2 + 0.085)
            for x in spread(x0 + 0.15, x1 - 0.15, 0.17, 0.36):
                canvas.square("mcon", x, ytap + TAP_HEIGHT / 2, 0.17)
            canvas.box("met1", x0 + TAP_INSET, ytap + TAP_HEIGHT / 2 - 0.16, x1 - TAP_INSET, ytap + TAP_HEIGHT / 2 + 0.16)
            risers.append((bulk, tap_columns[bulk], ytap + TAP_HEIGHT / 2))
            tap_implant, device_implant = ("nsdm", "psdm") if pmos else ("psdm", "nsdm")
            left, right = x0 + TAP_INSET - IMPLANT, x1 - TAP_INSET + IMPLANT
            canvas.box(tap_implant, left, ytap - IMPLANT, right, middle)
            canvas.box(device_implant, left, middle, right, ydev + max(part.diffusion() for part in row.parts) + 0.13)
            if pmos:
                wells.append((bulk, ytap - WELL_MARGIN, top + WELL_MARGIN))
            if any(thick(part.device) for part in row.parts):
                oxide.append([ytap - 0.2, top + 0.2])
            for part, x in spots:
                pins = part.draw(canvas, x, ydev)
                nets = mos_nets(part.device)
                for key, (x, y) in pins.items():
                    risers.append((nets[key], x, y))

        # Cover consecutive thick-oxide rows with one hvi
        joined = []
        for low, high in oxide:
            if joined and low - joined[-1][1] < 2 * WELL_GAP:
                joined[-1][1] = high
            else:
                joined.append([low, high])
        for low, high in joined:
            canvas.box("hvi", x0 - 0.1, low, x1 + 0.1, high)

        # Merge the wells of consecutive rows on one net
        merged = []
        for net, low, high in wells:
            if merged and merged[-1][0] == net and low - merged[-1][2] < 2 * WELL_GAP:
                merged[-1][2] = high
            else:
                merged.append([net, low, high])
        for net, low, high in merged:
            canvas.box("nwell", x0 - 0.15, low, x1 + 0.15, high)
        self.wells, self.oxide = [tuple(well) for well in merged], [tuple(band) for band in joined]
        return x1, y


class Channel:
    """Full-length met3 tracks over the rows, one a net; each group of shielded nets is a band
    in which every net lies between two VSS tracks."""

    def __init__(self, nets, groups, ground):
        self.groups = [re.compile(group) for group in groups]
        order, self.band = [], {}
        for number, group in enumerate(self.groups):
            members = [net for net in nets if group.match(net) and net not in self.band]
            for net in members:
                order += [ground, net]
                self.band[net] = number
            if members:
                order.append(ground)
        order += [net for net in nets if net not in self.band and net != ground]
        if ground not in order:
            order.insert(0, ground)
        self.order = order

    def shielded(self, net):
        return net in self.band

    def draw(self, canvas, x0, x1, y0, risers, labels):
        centres, places, y = {}, [], y0
        for n, net in enumerate(self.order):
            if n:
                y += SHIELD_PITCH if self.shielded(net) or self.shielded(self.order[n - 1]) else TRACK_PITCH
            places.append(y)
            centres.setdefault(net, []).append(y)
            canvas.box("met3", x0, y - TRACK / 2, x1, y + TRACK / 2)
        tops = {}
        for n, net in enumerate(self.order):
            if self.shielded(net):
                tops[self.band[net]] = places[n + 1]
        for net, x, y, *cut in risers:
            stops = centres[net]
            top = max(stops)

            # Run every riser of a shielded net to the top of its band, so each of them crosses the same tracks
            if self.shielded(net):
                top = tops[self.band[net]]
            bottom = y - (0.1 if cut else 0.075) - 0.085
            canvas.box("met2", x - RISER / 2, bottom, x + RISER / 2, bottom + 0.5)
            canvas.box("met2", x - WIRE / 2, bottom, x + WIRE / 2, top + 0.1 + 0.085)
            for stop in stops:
                canvas.box("met2", x - RISER / 2, stop - 0.185, x + RISER / 2, stop + 0.185)
            canvas.square(cut[0] if cut else "via", x, y, 0.2 if cut else 0.15)
            for stop in stops:
                canvas.square("via2", x, stop, 0.2)
        for net in labels:
            y = centres[net][0]
            canvas.text("met3_label", net, x0 + 0.5, y)
            canvas.box("met3_pin", x0, y - TRACK / 2, x0 + 1.0, y + TRACK / 2)
        return y + TRACK_PITCH


def merge_risers(risers):
    """Risers grouped by column; a column that serves two nets is a fault in the placement."""
    columns = {}
    for net, x, y, *cut in risers:
        key = round(x, 3)
        if key in columns and columns[key][0] != net:
            raise SystemExit(f"layout: column {x:.3f} carries {columns[key][0]} and {net}")
        columns.setdefault(key, [net, x, []])[2].append((y, *cut))
    return [(net, x, *place) for net, x, places in columns.values() for place in places]


# Cells

INDEXED = re.compile(r"^x([a-z_]+?)(\d)([a-z]?)$", re.I)


def stage_units(devices, order, tie_n, tie_p, shielded):
    """Units 0 1 2 3 3 2 1 0 from indexed devices, dummies at both ends, the rest in a unit of its own."""
    halves, common = {}, []
    for device in devices:
        match = INDEXED.match(device.name)
        if not match or not device.mos:
            common.append(device)
            continue
        index = int(match[2])
        key = match[1].lower() + match[3].lower()
        parts = split(device)
        halves.setdefault(index, {})[key] = parts
    keys = sorted({key for stage in halves.values() for key in stage})

    # Give each side of a stage (p and n, a and b) a sub-unit of its own, drawn alike, so either side
    # sees the same wires; devices with no twin go in a third sub-unit on the left
    sides = {}
    for key in keys:
        side = key[-1:]
        twin = key[:-1] + {"p": "n", "n": "p", "a": "b", "b": "a"}.get(side, "")
        if twin != key and twin in keys:
            sides[key] = (1 if side in "pa" else 2, key[:-1])
        else:
            sides[key] = (0, key)

    def rows_of(index, half, group):
        rows = []
        for key in keys:
            number, name = sides[key]
            found = halves[index].get(key, [])
            if number != group:
                continue
            if len(found) == 2:
                rows.append(Row(name, [found[half]]))
            elif len(found) == 1 and half == (0 if key[-1:] in ("a", "p", "") else 1):
                rows.append(Row(name, [found[0]]))
            elif len(found) == 1:
                rows.append(Row(name, [], found[0]))
        return rows

    def sort_rows(rows):
        rows = [row for row in rows if row.parts or row.ghost]

        # Keep rows that touch a shielded net next to the tracks, each well group together, and
        # the tallest rows lowest, so that few risers cross them
        near = lambda row: any(shielded(net) for part in row.parts or [row.ghost] for net in getattr(part.device, "like", part.device).nets)
        kind = lambda row: (spacing_kind(row.sample.device)[0], spacing_kind(row.sample.device)[1] != "VDD", spacing_kind(row.sample.device)[2])
        tall = lambda row: -row.height()
        return sorted(rows, key=lambda row: (near(row), kind(row), tall(row), row.key))

    def dummy(rows):
        copies = []
        for row in rows:
            parts = []
            for part in row.parts:
                tie = tie_p if part.device.pmos else tie_n
                parts.append(Mos(Dummy(part.device, tie), part.w, part.l))
            copies.append(Row(row.key, parts, row.ghost))
        return copies

    units, first = [], None
    for position, index in enumerate(order):
        half = 0 if position < len(order) // 2 else 1
        groups = [sort_rows(rows_of(index, half, group)) for group in range(3)]
        groups = [rows for rows in groups if rows]
        if first is None:
            first = groups
        units += [Unit(f"{index}{'ab'[half]}", rows) for rows in groups]
    ends = [Unit("dummy", sort_rows(dummy(rows))) for rows in first]
    units = ends + units + ends
    if common:
        rows = [Row(device.name, [Mos(device, device.value("w"), device.value("l"))]) for device in common]
        units.append(Unit("common", sorted(rows, key=lambda row: (row.parts[0].device.pmos, row.key))))
    return units


class Resistor:
    """res_high_po as vertical segments in series, joined head to head in met1.

    Each segment adds a head and 0.247 um of effective length in the kit's model. The drawn
    body is shortened by 1.136 um for every extra segment to keep the value, but by no more
    than 0.9%, inside what LVS accepts.
    """

    SEGMENT = 70.0
    PITCH = 1.6
    HEAD = 2.08

    def __init__(self, device):
        self.device = device
        self.w, self.l = device.value("w"), device.value("l")
        self.count = max(1, math.ceil(self.l / self.SEGMENT))
        self.body = snap(max(self.l - 1.136 * (self.count - 1), 0.991 * self.l) / self.count)

    def build(self, canvas, x0, y0, risers):
        w, half = self.w, self.w / 2
        xs = [x0 + 0.9 + n * self.PITCH for n in range(self.count)]
        low, high = y0 + 0.3, y0 + 0.3 + 2 * self.HEAD + self.body
        heads = {}
        for n, x in enumerate(xs):
            canvas.box("poly", x - half, low, x + half, high)
            canvas.box("polyres", x - half, low + self.HEAD, x + half, high - self.HEAD)
            for end, (a, b) in (("bottom", (low + 0.08, low + self.HEAD)), ("top", (high - self.HEAD, high - 0.08))):
                canvas.box("licon", x - 0.095, a, x + 0.095, b)
                canvas.box("li", x - half, a - 0.08, x + half, b + 0.08)
                for y in spread(a, b, 0.17, 0.36):
                    for dx in spread(-half, half, 0.17, 0.36):
                        canvas.square("mcon", x + dx, y, 0.17)
                canvas.box("met1", x - 0.295, a - 0.055, x + 0.295, b + 0.05)
                heads[n, end] = (x, (a + b) / 2, a, b)
        canvas.box("npc", xs[0] - 0.44, low - 0.095, xs[-1] + 0.44, high + 0.095)
        canvas.box("rpm", xs[0] - 0.635, low - 0.2, xs[-1] + 0.635, high + 0.2)
        canvas.box("psdm", xs[0] - 0.635, low - 0.2, xs[-1] + 0.635, high + 0.2)

        # Join the segments head to head, alternately at the bottom and the top
        for n in range(self.count - 1):
            end = "bottom" if n % 2 == 0 else "top"
            x, _, a, b = heads[n, end]
            canvas.box("met1", x - 0.295, a - 0.055, heads[n + 1, end][0] + 0.295, b + 0.05)
        first, last = self.device.nets[0], self.device.nets[1]
        risers.append((first, xs[0], heads[0, "top"][1]))
        free = "bottom" if self.count == 1 or (self.count - 2) % 2 == 1 else "top"
        risers.append((last, xs[-1], heads[self.count - 1, free][1]))
        return xs[-1] + 1.0, high + 0.6


class Capacitor:
    """cap_mim_m3_1: met3 bottom plate, met4 top plate over the capm, both brought to met2 risers."""

    def __init__(self, device):
        self.device = device
        self.w, self.l = device.value("w"), device.value("l")

    def build(self, canvas, x0, y0, risers):
        top_net, bottom_net = self.device.nets[0], self.device.nets[1]
        island = (x0 + 0.2, y0 + 0.6)
        left, bottom = x0 + 0.2 + 1.0 + 1.6, y0 + 0.6
        right, upper = left + self.w, bottom + self.l
        canvas.box("capm", left, bottom, right, upper)
        canvas.box("met3", left - 0.2, bottom - 0.2, right + 1.6, upper + 0.2)
        for x in spread(left + 0.3, right - 0.3, 0.2, 0.4):
            for y in spread(bottom + 0.3, upper - 0.3, 0.2, 0.4):
                canvas.square("via3", x, y, 0.2)
        canvas.box("met4", left + 0.195, bottom + 0.195, right - 0.195, upper - 0.195)

        # Bring the top plate out in met4 to a met3 island 1.6 um clear of the capm
        canvas.box("met4", island[0], bottom + 0.195, left + 0.195 + 1.0, bottom + 1.195)
        canvas.box("met3", island[0], island[1], island[0] + 1.0, island[1] + 1.0)
        canvas.square("via3", island[0] + 0.75, island[1] + 0.5, 0.2)
        risers.append((top_net, island[0] + 0.3, island[1] + 0.5, "via2"))
        risers.append((bottom_net, right + 1.0, bottom + 0.5, "via2"))
        return right + 1.8, upper + 1.6


def paired(devices):
    """Matched pairs: equal MOS on one source and bulk that drive two different drains."""
    groups = {}
    for device in devices:
        if device.mos:
            nets = mos_nets(device)
            key = (device.model, device.params.get("w"), device.params.get("l"), nets["s"], nets["b"])
            groups.setdefault(key, []).append(device)
    return [group for group in groups.values() if len(group) == 2 and group[0].nets[0] != group[1].nets[0]]


def replica_units(devices, ring_rows):
    """Common-centroid pairs with dummies, the replica half-cell, the rest, resistors and the MIM."""
    units, taken = [], set()
    for first, second in paired(devices):
        tie = mos_nets(first)["s"]
        a, b = split(first), split(second)
        dummy = Mos(Dummy(first, tie), a[0].w, a[0].l)
        order = [a[0], b[0], b[1], a[1]] if len(a) == 2 and len(b) == 2 else a + b
        units.append(Unit("pair", [Row("pair", [dummy] + order + [dummy])]))
        taken |= {first.name, second.name}

    # Draw the replica half-cell with the ring's rows, split in halves as the ring's devices are
    replica = [device for device in devices if device.mos and device.name not in taken
               and re.sub(r"^x", "", device.name.lower()) in ring_rows]
    if replica:
        rows = [Row(device.name, split(device)) for device in replica]
        units.append(Unit("replica", sorted(rows, key=lambda row: (row.parts[0].device.pmos, row.key))))
        taken |= {device.name for device in replica}

    # Pack the rest by polarity and well, a few devices a row
    rest = {}
    for device in devices:
        if device.mos and device.name not in taken:
            rest.setdefault((device.pmos, mos_nets(device)["b"], "lvt" in device.model, thick(device)), []).append(device)
    rows = []
    for key in sorted(rest):
        group = sorted(rest[key], key=lambda device: device.name)
        for n in range(0, len(group), 4):
            rows.append(Row(f"{key}{n}", [Mos(device, device.value("w"), device.value("l")) for device in group[n:n + 4]]))
    if rows:
        units.append(Unit("rest", rows))
    units += [Resistor(device) for device in devices if "res_" in device.model]
    units += [Capacitor(device) for device in devices if "cap_mim" in device.model]
    return units


# Shielded bands, lowest first; per-stage nets are shielded too, so no stage couples to another,
# and the replica's analog nets are kept from its enable and ready lines
SHIELDED = {
    "gp_ring": [r"^O\d[PN]$", r"^[a-z]+\d[pn]?$"],
    "gp_latch_ring": [r"^(CK\d+|QB?\d)$", r"^[a-z]+\d[ab]?$"],
    "gp_replica_bias": [r"^(VBL|VREP|VFB|ISW|VBT|VBP|VW|vx|vz|mir|cso|csr)$"],
}


def gap(left, right):
    """Space between two units: n-wells 1.27 apart, hvi 0.7, else implants 0.38."""
    overlap = lambda a, b: a[0] < b[1] and b[0] < a[1]
    wells = lambda unit: getattr(unit, "wells", [])
    if any(overlap(a[1:], b[1:]) for a in wells(left) for b in wells(right)):
        return UNIT_GAP
    oxide = lambda unit: getattr(unit, "oxide", [])
    if any(overlap(a, b[1:]) for a in oxide(left) for b in wells(right)) or any(overlap(a[1:], b) for a in wells(left) for b in oxide(right)):
        return UNIT_GAP
    if any(overlap(a, b) for a in oxide(left) for b in oxide(right)):
        return 1.0
    return 0.7


def build(cell, out):
    ports, devices = read_cell(cell)
    canvas = Canvas(cell)
    if cell == "gp_replica_bias":
        _, ring = read_cell("gp_ring")
        names = {re.sub(r"\d[a-z]?$", "", device.name.lower())[1:] for device in ring if INDEXED.match(device.name)}
        units = replica_units(devices, names | {name[:-1] for name in names})
    else:
        channel = Channel([], SHIELDED[cell], "VSS")
        units = stage_units(devices, [0, 1, 2, 3, 3, 2, 1, 0], "VSS", "VDD", lambda net: any(group.match(net) for group in channel.groups[:1]))

    # Place the units side by side, as close as their wells and thick oxide allow
    risers, x, top, previous = [], 0.0, 0.0, None
    for unit in units:
        if previous is not None:
            unit.build(Canvas("scratch"), 0.0, 0.0, [])
            x += gap(previous, unit)
        x1, y1 = unit.build(canvas, x, 0.0, risers)
        x, top, previous = x1, max(top, y1), unit
    width = x

    # Run every net as a track over the rows
    nets = []
    for net, *_ in risers:
        if net not in nets:
            nets.append(net)
    nets = [net for net in ports if net in nets] + [net for net in nets if net not in ports]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SystemExit(f"layout: {cell} ports with no device: {missing}")
    channel = Channel(nets, SHIELDED[cell], "VSS")
    height = channel.draw(canvas, 0.0, width, top + 1.0, merge_risers(risers), ports)
    canvas.box("boundary", -1.0, -1.0, width + 1.0, height + 1.0)

    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    print(f"layout: {cell} {width:.1f} x {height:.1f} um, {len(risers)} risers, {len(channel.order)} tracks -> {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the gotphase core cells")
    parser.add_argument("cells", nargs="*", default=["gp_latch_ring", "gp_ring", "gp_replica_bias"])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--cells", dest="folder", default=str(ROOT / "cells"), help="folder of the subcircuit files")
    args = parser.parse_args()
    global CELLS
    CELLS = pathlib.Path(args.folder)
    for cell in args.cells:
        build(cell, pathlib.Path(args.out) / f"{cell}.gds")


if __name__ == "__main__":
    sys.exit(main())
