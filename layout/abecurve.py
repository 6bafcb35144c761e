#!/usr/bin/env python3
"""Abecurve layout"""

import argparse
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
GRID = 0.005

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po_1p41"
MIM = "sky130_fd_pr__cap_mim_m3_2"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# contact and wire sizes that clear Magic's sky130A rules
VIA = {"mcon": 0.23, "via1": 0.32, "via2": 0.4, "via3": 0.4, "via4": 1.18}
WIRE = {"locali": 0.17, "metal1": 0.32, "metal2": 0.32, "metal3": 0.4, "metal4": 0.4, "metal5": 1.6}


def um(value):
    """Snap a length in um to the internal grid and format it for Magic."""
    return f"{round(value / GRID) * GRID:.3f}um"


class Rect:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def __repr__(self):
        return f"Rect({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


def merge(rects):
    """Group touching rectangles and return the bounding box of each group."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        merged = [rect]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    boxes = [Rect(min(r.x1 for r in g), min(r.y1 for r in g), max(r.x2 for r in g), max(r.y2 for r in g)) for g in groups]
    return sorted(boxes, key=lambda box: (box.x1, box.y1))


def read_mag(path):
    """Return the fixed bounding box and the rectangles of each layer of a .mag file, in um."""
    layers, layer, bbox = {}, None, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
            continue
        words = line.split()
        if words[:1] == ["rect"] and layer:
            x1, y1, x2, y2 = (int(word) * GRID for word in words[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif words[:2] == ["string", "FIXED_BBOX"]:
            x1, y1, x2, y2 = (int(word) * GRID for word in words[2:6])
            bbox = Rect(x1, y1, x2, y2)
    return bbox, layers


class Device:
    """One generated device: its Magic cell and its metal terminals in its own coordinates."""

    def __init__(self, kind, **params):
        self.kind = kind
        self.params = params
        self.cell = None
        self.bbox = None
        self.metal1 = []
        self.locali = []

    @property
    def key(self):
        return (self.kind, tuple(sorted(self.params.items())))

    def gencell_args(self):
        return " ".join(f"{name} {value}" for name, value in self.params.items())

    @property
    def width(self):
        return self.bbox.x2 - self.bbox.x1

    @property
    def height(self):
        return self.bbox.y2 - self.bbox.y1


class Magic:
    """Batch Magic runs in the layout build folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, lines, fresh=()):
        # a cell left from an earlier run would be loaded and drawn over
        for cell in fresh:
            (self.folder / f"{cell}.mag").unlink(missing_ok=True)
        script = self.folder / f"{name}.tcl"
        script.write_text("\n".join(lines + ["quit -noprompt", ""]))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
            cwd=self.folder, capture_output=True, text=True, timeout=900,
        )
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"magic failed on {script} (log in {name}.log)")
        return result.stdout


class Library:
    """Every device type of the layout, generated once and read back for its terminals."""

    def __init__(self, magic):
        self.magic = magic
        self.devices = {}

    def device(self, kind, **params):
        device = Device(kind, **params)
        return self.devices.setdefault(device.key, device)

    def generate(self):
        lines = ["load devices_probe"]
        pending = [device for device in self.devices.values() if device.cell is None]
        for index, device in enumerate(pending):
            lines += [f"box {um(index * 200)} 0 {um(index * 200)} 0"]
            if device.kind == PNP:
                lines += [f"magic::gencell sky130::{device.kind} probe{index}"]
            else:
                lines += [f"magic::gencell sky130::{device.kind} probe{index} {device.gencell_args()}"]
        lines += ["save devices_probe", "writeall force"]
        self.magic.run("devices", lines, fresh=["devices_probe"])
        uses = [line.split() for line in (self.magic.folder / "devices_probe.mag").read_text().splitlines() if line.startswith("use ")]
        names = {use[2]: use[1] for use in uses}
        for index, device in enumerate(pending):
            device.cell = names[f"probe{index}"]
            path = self.magic.folder / f"{device.cell}.mag"
            if not path.exists():
                path = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_pr" / "mag" / f"{device.cell}.mag"
            bbox, layers = read_mag(path)
            if bbox is None:
                boxes = [rect for rects in layers.values() for rect in rects]
                bbox = Rect(min(r.x1 for r in boxes), min(r.y1 for r in boxes), max(r.x2 for r in boxes), max(r.y2 for r in boxes))
            device.bbox = bbox
            device.metal1 = merge(layers.get("metal1", []))
            device.locali = merge(layers.get("locali", []))
            device.metal4 = merge(layers.get("metal4", []))
            device.metal3 = merge(layers.get("metal3", []))
            device.metal5 = merge(layers.get("metal5", []))


class Instance:
    """A placed device with its terminals in the parent's coordinates."""

    def __init__(self, device, x, y):
        self.device = device
        self.x, self.y = x, y
        dx, dy = x - device.bbox.x1, y - device.bbox.y1
        self.metal1 = [rect.moved(dx, dy) for rect in device.metal1]
        self.locali = [rect.moved(dx, dy) for rect in device.locali]
        self.metal3 = [rect.moved(dx, dy) for rect in getattr(device, "metal3", [])]
        self.metal4 = [rect.moved(dx, dy) for rect in getattr(device, "metal4", [])]
        self.metal5 = [rect.moved(dx, dy) for rect in getattr(device, "metal5", [])]
        self.box = device.bbox.moved(dx, dy)

    def stripes(self):
        """Source and drain stripes of a MOS, left to right."""
        return sorted([r for r in self.metal1 if r.y2 - r.y1 > r.x2 - r.x1], key=lambda r: r.x1)

    def guard_bars(self):
        """Metal of the guard ring's contacted sides, bottom first."""
        wide = self.box.x2 - self.box.x1
        return sorted([r for r in self.metal1 if r.x2 - r.x1 > 0.8 * wide], key=lambda r: r.y1)

    def gate_pads(self, side):
        """Gate contact pads of a MOS on the top or bottom side, left to right."""
        wide = self.box.x2 - self.box.x1
        pads = [r for r in self.metal1 if r.x2 - r.x1 >= r.y2 - r.y1 and r.x2 - r.x1 <= 0.8 * wide]
        chosen = [r for r in pads if (r.cy > self.box.cy) == (side == "top")]
        return sorted(chosen, key=lambda r: r.x1)


class Cell:
    """One layout cell, written as a Magic script."""

    def __init__(self, name):
        self.name = name
        self.lines = [f"load {name}", "snap internal"]
        self.ports = []

    def place(self, device, x, y):
        self.lines += [f"box {um(x)} {um(y)} {um(x)} {um(y)}", f"getcell {device.cell}"]
        return Instance(device, x, y)

    def use(self, cell_name, x, y):
        self.lines += [f"box {um(x)} {um(y)} {um(x)} {um(y)}", f"getcell {cell_name}"]

    def paint(self, layer, x1, y1, x2, y2):
        rect = Rect(x1, y1, x2, y2)
        self.lines += [f"box {um(rect.x1)} {um(rect.y1)} {um(rect.x2)} {um(rect.y2)}", f"paint {layer}"]
        return rect

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """A straight wire from point to point, horizontal or vertical."""
        half = (width or WIRE[layer]) / 2
        if abs(y1 - y2) < 1e-9:
            return self.paint(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        if abs(x1 - x2) < 1e-9:
            return self.paint(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        raise ValueError(f"{self.name}: wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def via(self, kind, x, y):
        """A contact centred on a point, with its metals."""
        half = VIA[kind] / 2
        self.paint(kind, x - half, y - half, x + half, y + half)

    def label(self, net, layer, x, y, port=True):
        half = 0.1
        self.lines += [f"box {um(x - half)} {um(y - half)} {um(x + half)} {um(y + half)}",
                       f"label {net} FreeSans 0.2 0 0 0 c {layer}"]
        if port:
            self.ports.append(net)
            self.lines += [f"port make {len(self.ports)}"]

    def script(self, gds_folder):
        return self.lines + [f"save {self.name}",
                             f"gds write {gds_folder}/{self.name}.gds"]


# ---------------------------------------------------------------------------------------------
# Threshold and subthreshold NMOS array (bgr_vgs)

def draw_vgs(lib):
    unit = lib.device(NFET, w=20, l=1, nf=1, full_metal=1, viagb=100, viagt=0)
    return lambda: _draw_vgs(unit)


def _draw_vgs(unit):
    cell = Cell("bgr_vgs")

    # one row: dummies at both ends, MN6 in the middle of the twelve MN10 units
    order = ["dummy"] + ["mn10"] * 6 + ["mn6"] + ["mn10"] * 6 + ["dummy"]
    # a gap keeps the guard rings' metal and the HV implant edges apart
    pitch = unit.width + 0.8
    devices = [(role, cell.place(unit, k * pitch, 0)) for k, role in enumerate(order)]
    first, last = devices[0][1], devices[-1][1]
    inner_left, inner_right = devices[1][1].box.x1, devices[-2][1].box.x2
    middle = first.box.cy

    # drain and source straps across the middle, gate straps above and below
    rows = {"d10": middle + 4.0, "d6": middle + 2.0, "vss": middle - 4.0}
    gate_top, gate_bottom = first.box.y2 + 1.0, first.box.y1 - 1.0
    cell.wire("metal2", inner_left, rows["d10"], inner_right, rows["d10"])
    cell.wire("metal2", inner_left, rows["d6"], inner_right, rows["d6"])
    cell.wire("metal2", first.box.x1 - 1.5, rows["vss"], last.box.x2, rows["vss"])
    cell.wire("metal2", inner_left, gate_top, inner_right, gate_top)
    cell.wire("metal2", inner_left, gate_bottom, inner_right, gate_bottom)

    # body rings joined along their bottom bars and taken to the vss strap
    bar = first.guard_bars()[0]
    cell.paint("metal1", first.box.x1 - 1.5 - 0.16, bar.y1, last.guard_bars()[0].x2, bar.y2)
    cell.wire("metal1", first.box.x1 - 1.5, bar.cy, first.box.x1 - 1.5, rows["vss"])
    cell.via("via1", first.box.x1 - 1.5, rows["vss"])

    for role, inst in devices:
        source, drain = inst.stripes()
        drain_net = {"mn10": "d10", "mn6": "d6", "dummy": "vss"}[role]
        for stripe, net in ((source, "vss"), (drain, drain_net)):
            y = rows[net]
            cell.paint("metal1", stripe.cx - 0.16, y - 0.16, stripe.cx + 0.16, y + 0.16)
            cell.via("via1", stripe.cx, y)
        pad_top, pad_bottom = inst.gate_pads("top")[0], inst.gate_pads("bottom")[0]
        if role == "mn10":
            gate, target = pad_top, gate_top
        elif role == "mn6":
            gate, target = pad_bottom, gate_bottom
        else:
            gate, target = pad_bottom, rows["vss"]
        cell.paint("metal1", gate.cx - 0.16, gate.cy - 0.16, gate.cx + 0.16, gate.cy + 0.16)
        cell.via("via1", gate.cx, gate.cy)
        cell.wire("metal2", gate.cx, gate.cy, gate.cx, target)

    # labels
    cell.label("ir5", "metal2", inner_left + 1, gate_top)
    cell.label("g6", "metal2", inner_left + 1, gate_bottom)
    cell.label("d10", "metal2", inner_left + 1, rows["d10"])
    cell.label("d6", "metal2", inner_left + 1, rows["d6"])
    cell.label("vss", "metal2", first.box.x1 - 1, rows["vss"])
    return cell


# ---------------------------------------------------------------------------------------------
# PNP array (bgr_pnp)

# Q1 in the centre ringed by the eight Q2 units, Q3 and Q4 on the middle row, dummies around
PNP_PLAN = [
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
    ["dummy", "e2", "e2", "e2", "dummy"],
    ["e3", "e2", "e1", "e2", "e4"],
    ["dummy", "e2", "e2", "e2", "dummy"],
    ["dummy", "dummy", "dummy", "dummy", "dummy"],
]


def draw_pnp(lib):
    unit = lib.device(PNP)
    return lambda: _draw_pnp(unit)


def _draw_pnp(unit):
    cell = Cell("bgr_pnp")
    pitch = unit.width + 0.5
    rows, columns = len(PNP_PLAN), len(PNP_PLAN[0])
    width, height = columns * pitch - 0.5, rows * pitch - 0.5

    # units, top row first
    units = {}
    for row, names in enumerate(PNP_PLAN):
        for column, net in enumerate(names):
            units[row, column] = (net, cell.place(unit, column * pitch, (rows - 1 - row) * pitch))

    # collector and base rings of every unit on one metal1 plate along its bottom edge,
    # joined across the array and up both sides
    rail_left, rail_right = -1.0, width + 1.0
    for row in range(rows):
        y0 = (rows - 1 - row) * pitch
        cell.paint("metal1", rail_left - 0.25, y0 + 0.25, rail_right + 0.25, y0 + 1.26)
        for column in range(columns):
            x0 = column * pitch
            cell.paint("mcon", x0 + 0.95, y0 + 0.29, x0 + 1.23, y0 + 0.625)
            cell.paint("mcon", x0 + 5.47, y0 + 0.29, x0 + 5.75, y0 + 0.625)
            cell.paint("mcon", x0 + 1.60, y0 + 1.04, x0 + 1.88, y0 + 1.21)
            cell.paint("mcon", x0 + 4.82, y0 + 1.04, x0 + 5.10, y0 + 1.21)
    cell.paint("metal1", rail_left - 0.25, 0.25, rail_left + 0.25, height)
    cell.paint("metal1", rail_right - 0.25, 0.25, rail_right + 0.25, height)

    # continuous collector ring around the array, returned to vss on its own rail
    ring = Rect(rail_left - 1.5, -3.5, rail_right + 1.5, height + 1.5)
    for side in (Rect(ring.x1, ring.y1, ring.x2, ring.y1 + 0.6), Rect(ring.x1, ring.y2 - 0.6, ring.x2, ring.y2),
                 Rect(ring.x1, ring.y1, ring.x1 + 0.6, ring.y2), Rect(ring.x2 - 0.6, ring.y1, ring.x2, ring.y2)):
        cell.paint("psubdiff", side.x1, side.y1, side.x2, side.y2)
        inset = 0.2
        cell.paint("locali", side.x1 + 0.08, side.y1 + 0.08, side.x2 - 0.08, side.y2 - 0.08)
        cell.paint("psc", side.x1 + inset, side.y1 + inset, side.x2 - inset, side.y2 - inset)
        cell.paint("mcon", side.x1 + inset, side.y1 + inset, side.x2 - inset, side.y2 - inset)
        cell.paint("metal1", side.x1 + 0.1, side.y1 + 0.1, side.x2 - 0.1, side.y2 - 0.1)

    # dummy emitters onto the plate
    for (row, column), (net, inst) in units.items():
        if net == "dummy":
            emitter = inst.metal1[0]
            cell.paint("metal1", emitter.x1, inst.box.y1 + 1.0, emitter.x2, emitter.y1 + 0.1)

    # Q2 rows on metal2, joined down the second and fourth columns
    centre = lambda row, column: (units[row, column][1].metal1[0].cx, units[row, column][1].metal1[0].cy)
    for row in (1, 3):
        xs = [centre(row, column)[0] for column in (1, 2, 3)]
        y = centre(row, 1)[1]
        cell.wire("metal2", rail_left - 2.0, y, xs[-1], y)
        for x in xs:
            cell.via("via1", x, y)
    for column in (1, 3):
        x, y = centre(2, column)
        cell.via("via1", x, y)
        cell.wire("metal2", x, centre(1, column)[1], x, centre(3, column)[1])

    # Q1, Q3 and Q4 out of the bottom edge on metal3
    exits = {}
    for column, net in ((0, "e3"), (2, "e1"), (4, "e4")):
        x, y = centre(2, column)
        cell.via("via1", x, y)
        cell.via("via2", x, y)
        cell.wire("metal3", x, y, x, -2.0)
        exits[net] = x

    # labels
    cell.label("vss", "metal1", rail_left, height / 2)
    cell.label("vss", "metal1", ring.x1 + 0.3, height / 2, port=False)
    cell.label("e2", "metal2", rail_left - 1.5, centre(1, 1)[1])
    for net, x in exits.items():
        cell.label(net, "metal3", x, -1.8)
    return cell


# Resistor array (bgr_res)

sys.path.insert(0, str(ROOT / "tools"))
import gen_res  # noqa: E402

RES_ROWS = 14
RES_COLUMNS = 50
RES_STRIPES = 20
# metal2 lines over a column, as offsets from its pad centre
RES_SLOTS = (-0.71, -0.235, 0.235, 0.71)
LINE = 0.2
TRACK_PITCH = 0.8


def res_chains():
    """Each series chain as its start net and its sections (units, net at the end)."""
    trim = [(gen_res.NU, f"tap{gen_res.TAPS - 1}")]
    trim += [(gen_res.NSEG, f"tap{k - 1}") for k in range(gen_res.TAPS - 1, 0, -1)]
    return {
        "r3": ("iptat", trim + [(gen_res.NL, "x"), (gen_res.N2, "e4")]),
        "r1": ("r1t", [(gen_res.N1, "e2")]),
        "r4": ("g6", [(gen_res.N4, "vss")]),
        "r5": ("ir5", [(gen_res.N5, "vss")]),
    }


def res_runs(chains):
    """Cut every chain into one run per stripe and lay the runs along the path, merging neighbours."""
    totals = {name: sum(units for units, _ in sections) for name, (_, sections) in chains.items()}
    order = ["r4", "r3", "r5", "r1"]
    done = dict.fromkeys(chains, 0)
    runs = []
    for stripe in range(RES_STRIPES):
        for name in order if stripe % 2 == 0 else order[::-1]:
            end = round(totals[name] * (stripe + 1) / RES_STRIPES)
            if end == done[name]:
                continue
            if runs and runs[-1][0] == name:
                runs[-1][2] = end
            else:
                runs.append([name, done[name], end])
            done[name] = end
    return runs


def draw_res(lib):
    length = float(gen_res.UNIT.split("l=")[1])
    unit = lib.device(RES, w=1.41, l=length, nx=RES_COLUMNS + 2, m=RES_ROWS + 2, guard=1,
                      full_metal=1, vias=1)
    return lambda: _draw_res(unit)


def _draw_res(unit):
    cell = Cell("bgr_res")
    array = cell.place(unit, 0, 0)
    chains = res_chains()
    runs = res_runs(chains)
    units = sum(stop - start for _, start, stop in runs)
    if units > RES_ROWS * RES_COLUMNS:
        raise ValueError(f"bgr_res: {units} units do not fit {RES_ROWS} x {RES_COLUMNS}")

    # pads by column and pad row, two pad rows per device row
    xs = sorted({round(r.x1, 3) for r in array.metal1})
    ys = sorted({round(r.y1, 3) for r in array.metal1})
    pads = {(xs.index(round(r.x1, 3)), ys.index(round(r.y1, 3))): r for r in array.metal1}

    def pad(column, row, top):
        return pads[(column, 2 * row + int(top))]

    # path up and down the columns inside the dummy ring
    def place(index):
        column, offset = divmod(index, RES_ROWS)
        up = column % 2 == 0
        row = offset if up else RES_ROWS - 1 - offset
        return column + 1, row + 1, up

    def entry(index):
        column, row, up = place(index)
        return pad(column, row, not up)

    def exit_(index):
        column, row, up = place(index)
        return pad(column, row, up)

    # net of every chain position
    def nets(name):
        start, sections = chains[name]
        named, position = {0: start}, 0
        for count, net in sections:
            position += count
            named[position] = net
        return named

    # metal1 joins along every run, nodes that leave the array
    nodes = []
    index = 0
    for name, start, stop in runs:
        named = nets(name)
        nodes.append((named.get(start, f"{name}_{start}"), index, entry(index)))
        for k in range(stop - start - 1):
            here, there = exit_(index + k), entry(index + k + 1)
            cell.paint("metal1", min(here.x1, there.x1), min(here.y1, there.y1),
                       max(here.x2, there.x2), max(here.y2, there.y2))
            position = start + k + 1
            if position in named:
                nodes.append((named[position], index + k, here))
        nodes.append((named.get(stop, f"{name}_{stop}"), index + stop - start - 1, exit_(index + stop - start - 1)))
        index += stop - start

    # dummy ring and spare units shorted on metal1
    last = RES_COLUMNS + 1
    corner, far = pad(0, 0, False), pad(last, RES_ROWS + 1, True)
    low, high = pad(0, 0, True), pad(last, RES_ROWS + 1, False)
    cell.paint("metal1", corner.x1, corner.y1, far.x2, low.y2)
    cell.paint("metal1", corner.x1, high.y1, far.x2, far.y2)
    cell.paint("metal1", corner.x1, corner.y1, low.x2, far.y2)
    cell.paint("metal1", high.x1, corner.y1, far.x2, far.y2)
    for spare in range(index, RES_ROWS * RES_COLUMNS):
        column, row, _ = place(spare)
        bottom, top = pad(column, row, False), pad(column, row, True)
        cell.paint("metal1", bottom.x1, bottom.y1, bottom.x2, top.y2)
        cell.paint("metal1", bottom.x2, bottom.y1, pad(column + 1, row, False).x1, bottom.y2)

    # guard ring to the dummy ring
    for row in range(1, RES_ROWS + 1, 3):
        y = pad(0, row, False).cy
        for x, inner in ((array.box.x1, corner.x1), (array.box.x2, far.x2)):
            cell.via("mcon", x, y)
            outer = x - 0.2 if x < inner else x + 0.2
            cell.paint("metal1", min(outer, inner), y - 0.2, max(outer, inner), y + 0.2)

    # every node leaves on metal2 over its column, links and ports share a channel
    top_edge, bottom_edge = array.box.y2, array.box.y1
    by_net = {}
    for node in nodes:
        by_net.setdefault(node[0], []).append(node)
    columns = {}
    for node in nodes:
        columns.setdefault(place(node[1])[0], []).append(node)

    def span(node, down):
        return (bottom_edge - 100, node[2].cy + 0.5) if down else (node[2].cy - 0.5, top_edge + 100)

    def crowding(down):
        excess = 0
        for group in columns.values():
            spans = [span(node, down[node[0]]) for node in group]
            excess += max(0, max(sum(a <= y <= b for a, b in spans) for _, y in spans) - len(RES_SLOTS))
            excess += max(0, max(sum(a <= y <= b for a, b in spans) for y, _ in spans) - len(RES_SLOTS))
        return excess

    # start each net towards its nearer channel, then flip nets while a column has too many lines
    down = {}
    for net, group in by_net.items():
        rows = [place(index)[1] for _, index, _ in group]
        down[net] = sum(rows) / len(rows) <= (RES_ROWS + 1) / 2
    excess = crowding(down)
    for _ in range(len(by_net)):
        if excess == 0:
            break
        trials = []
        for net in by_net:
            down[net] = not down[net]
            trials.append((crowding(down), net))
            down[net] = not down[net]
        best, net = min(trials)
        if best >= excess:
            break
        down[net], excess = not down[net], best
    if excess:
        raise RuntimeError(f"bgr_res: {excess} lines too many over the columns")

    # slots by interval colouring in each column
    lines = {True: {}, False: {}}
    for column, group in columns.items():
        ends = [None] * len(RES_SLOTS)
        for node in sorted(group, key=lambda node: span(node, down[node[0]])[0]):
            low, high = span(node, down[node[0]])
            slot = next(k for k, end in enumerate(ends) if end is None or end < low)
            ends[slot] = high
            lines[down[node[0]]].setdefault(node[0], []).append((node[2].cx + RES_SLOTS[slot], node[2]))

    # vss from the dummy columns into both channels
    for down in (True, False):
        row = 0 if down else RES_ROWS + 1
        lines[down].setdefault("vss", [])
        lines[down]["vss"] += [(pad(0, row, not down).cx, pad(0, row, not down)),
                               (pad(last, row, not down).cx, pad(last, row, not down))]

    # tracks on metal3 below and above the array
    ports = ["vss", "r1t", "e2", "iptat", "x", "e4", "g6", "ir5"] + [f"tap{k}" for k in range(gen_res.TAPS)]
    labels = {}
    for down, channel in lines.items():
        ends = []
        spans = sorted((min(x for x, _ in g) - 0.5, max(x for x, _ in g) + 0.5, net) for net, g in channel.items())
        for x1, x2, net in spans:
            track = next((k for k, end in enumerate(ends) if end + 1.0 < x1), len(ends))
            if track == len(ends):
                ends.append(x2)
            ends[track] = x2
            y = bottom_edge - 1.2 - track * TRACK_PITCH if down else top_edge + 1.2 + track * TRACK_PITCH
            cell.wire("metal3", x1, y, x2, y)
            for x, rect in channel[net]:
                cell.via("via1", x, rect.cy)
                cell.wire("metal2", x, rect.cy, x, y, LINE)
                cell.via("via2", x, y)
            # fill between neighbouring slots of one net to avoid a notch between their vias
            xs_net = sorted(x for x, _ in channel[net])
            for left, right in zip(xs_net, xs_net[1:]):
                if right - left < 0.6:
                    cell.paint("metal2", left, y - 0.2, right, y + 0.2)
            if net in ports and net not in labels:
                labels[net] = (x1 + 0.3, y)

    # labels
    for net in ports:
        cell.label(net, "metal3", *labels[net])
    return cell


# ---------------------------------------------------------------------------------------------
# Shared pieces of the mirror cells (bgr_bias, bgr_ctat)

ROW_GAP = 0.8


def tap(cell, x, y):
    """A via1 onto a 0.23 um metal1 stripe or pad, on its own metal1 pad."""
    cell.paint("metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    cell.via("via1", x, y)


def top_pads(inst):
    """Gate pads along the top of a generated MOS, left to right."""
    flat = [r for r in inst.metal1 if r.x2 - r.x1 > r.y2 - r.y1]
    top = max(r.y1 for r in flat)
    return sorted([r for r in flat if abs(r.y1 - top) < 1e-6], key=lambda r: r.x1)


def guard_metal(inst):
    """The metal1 bar over the guard ring's bottom side."""
    return min(inst.metal1, key=lambda r: r.y1)


def tie(cell, inst):
    """Short every terminal of a dummy to its guard ring with one metal1 plate."""
    bar, pad = guard_metal(inst), top_pads(inst)[0]
    cell.paint("metal1", bar.x1, bar.y1, bar.x2, pad.y2)


def place_row(cell, devices, x, y):
    """Devices left to right with a fixed gap, bottoms aligned."""
    placed = []
    for device in devices:
        placed.append(cell.place(device, x, y))
        x += device.width + ROW_GAP
    return placed


def join_guards(cell, row, x_end=None):
    """One metal1 bar along the bottom guard bars of a row, optionally run out to x_end."""
    bar = guard_metal(row[0])
    x1, x2 = bar.x1, guard_metal(row[-1]).x2
    if x_end is not None:
        x1, x2 = min(x1, x_end - 0.16), max(x2, x_end + 0.16)
    cell.paint("metal1", x1, bar.y1, x2, bar.y2)
    return bar.cy


def spine(cell, x, ys):
    """A metal3 line down the left channel with a via2 onto each metal2 track it joins."""
    cell.wire("metal3", x, min(ys), x, max(ys))
    for y in ys:
        cell.via("via2", x, y)


# ---------------------------------------------------------------------------------------------
# Cascode bias lines (bgr_bias)

def draw_bias(lib):
    copy = lib.device(PFET, w=24, l=20, nf=1, full_metal=1, viagb=100, viagt=0)
    diode = lib.device(PFET, w=2.5, l=20, nf=1, full_metal=1, viagb=100, viagt=0)
    sink = lib.device(NFET, w=4, l=8, nf=1, full_metal=1, viagb=100, viagt=0)
    return lambda: _draw_bias(copy, diode, sink)


def _draw_bias(copy, diode, sink):
    cell = Cell("bgr_bias")

    # PMOS row above the NMOS pair, which has a dummy at each end
    low = place_row(cell, [sink] * 4, 0, 0)
    high = place_row(cell, [copy, copy, diode], 0, sink.height + 3.0)
    mb1t, mb1b, mb4 = high
    dummies, (mb2, mb3) = (low[0], low[3]), low[1:3]
    y_low, y_high = low[0].box.y1, high[0].box.y1
    x_left = min(low[0].box.x1, high[0].box.x1)

    # left channel: vdd and vss on metal2, ncas and pcas on metal3
    x_vdd, x_vss, x_ncas, x_pcas = x_left - 5.0, x_left - 4.0, x_left - 2.5, x_left - 1.5

    # PMOS tracks, pg on the gate pads
    tracks = {"vdd": y_high + 1.5, "pcas": y_high + 3.0, "b1": y_high + 4.5, "ncas": y_high + 6.0}
    tracks["pg"] = top_pads(mb1t)[0].cy
    for net, x1, x2 in (("vdd", x_vdd, mb4.box.x2), ("pcas", x_pcas, mb4.box.x2),
                        ("b1", mb1t.box.x1, mb1b.box.x2), ("ncas", x_ncas, mb1b.box.x2),
                        ("pg", x_left - 6.0, mb1b.box.x2)):
        cell.wire("metal2", x1, tracks[net], x2, tracks[net])
    for inst, (source, drain) in ((mb1t, ("vdd", "b1")), (mb1b, ("b1", "ncas")), (mb4, ("vdd", "pcas"))):
        left, right = inst.stripes()
        tap(cell, left.cx, tracks[source])
        tap(cell, right.cx, tracks[drain])
    for inst in (mb1t, mb1b):
        pad = top_pads(inst)[0]
        tap(cell, pad.cx, pad.cy)
    pad = top_pads(mb4)[0]
    tap(cell, pad.cx, pad.cy)
    cell.wire("metal2", pad.cx, pad.cy, pad.cx, tracks["pcas"])

    # PMOS guard rings to vdd
    y_well = join_guards(cell, high, x_vdd)
    tap(cell, x_vdd, y_well)

    # NMOS tracks, ncas on the gate pads
    rails = {"vss": y_low + 1.5, "ncas": y_low + 3.0, "pcas": y_low + 4.5, "gate": top_pads(mb2)[0].cy}
    cell.wire("metal2", x_vss, rails["vss"], mb3.box.x2, rails["vss"])
    cell.wire("metal2", x_ncas, rails["ncas"], mb2.box.x2, rails["ncas"])
    cell.wire("metal2", x_pcas, rails["pcas"], mb3.box.x2, rails["pcas"])
    cell.wire("metal2", x_ncas, rails["gate"], mb3.box.x2, rails["gate"])
    for inst, drain in ((mb2, "ncas"), (mb3, "pcas")):
        left, right = inst.stripes()
        tap(cell, left.cx, rails["vss"])
        tap(cell, right.cx, rails[drain])
        pad = top_pads(inst)[0]
        tap(cell, pad.cx, pad.cy)
    for inst in dummies:
        tie(cell, inst)
    y_guard = join_guards(cell, low, x_vss)
    tap(cell, x_vss, y_guard)
    cell.wire("metal2", x_vss, y_guard, x_vss, rails["vss"])

    # channel lines
    cell.wire("metal2", x_vdd, y_well, x_vdd, tracks["vdd"])
    spine(cell, x_ncas, [rails["ncas"], rails["gate"], tracks["ncas"]])
    spine(cell, x_pcas, [rails["pcas"], tracks["pcas"]])

    # labels on the left edge
    cell.label("vdd", "metal2", x_vdd, tracks["vdd"])
    cell.label("vss", "metal2", x_vss, rails["vss"])
    cell.label("pg", "metal2", x_left - 5.8, tracks["pg"])
    cell.label("pcas", "metal3", x_pcas, rails["pcas"] + 1.0)
    cell.label("ncas", "metal3", x_ncas, rails["ncas"] + 1.0)
    return cell


# ---------------------------------------------------------------------------------------------
# CTAT mirror, follower and gate capacitor (bgr_ctat)

# every mirror device is two halves, placed mirror-symmetric about the row's centre
CTAT_ORDER = ["dummy", "5", "6", "7", "8", "8", "7", "6", "5", "dummy"]
CASCODE_ORDER = ["dummy", "5", "7", "8", "dummy"]


def draw_ctat(lib):
    half = lib.device(PFET, w=25, l=20, nf=1, full_metal=1, viagb=100, viagt=0)
    cascode = lib.device(PFET, w=25, l=4, nf=4, full_metal=1, viagb=100, viagt=0)
    follower = lib.device(NFET, w=20, l=1, nf=1, full_metal=1, viagb=100, viagt=0)
    capacitor = lib.device(NFET, w=20, l=20, nf=1, full_metal=1, viagb=100, viagt=0)
    return lambda: _draw_ctat(half, cascode, follower, capacitor)


def _draw_ctat(half, cascode, follower, capacitor):
    cell = Cell("bgr_ctat")

    # cascodes with MN5 and MCC6 at the bottom, lower mirror row, upper mirror row
    y_cascode = 0.0
    y_lower = y_cascode + cascode.height + ROW_GAP
    y_upper = y_lower + half.height + ROW_GAP
    cascodes = place_row(cell, [cascode] * len(CASCODE_ORDER), 0, y_cascode)
    mn5, mcc6 = place_row(cell, [follower, capacitor], cascodes[-1].box.x2 + 3.0, y_cascode)
    lower = place_row(cell, [half] * len(CTAT_ORDER), 0, y_lower)
    upper = place_row(cell, [half] * len(CTAT_ORDER), 0, y_upper)

    # left channel, metal3 lines and the port column
    spines = {net: -1.5 - k for k, net in enumerate(["p5", "p6", "p7", "p8", "p5c", "p7c", "p8c", "d6", "pgc", "vdd"])}
    x_port = -12.0

    # track heights above each row's bottom edge
    upper_tracks = {"vdd": 2.0, "p5": 3.0, "p6": 4.0, "p7": 5.0, "p8": 6.0}
    lower_tracks = {"p5": 3.0, "p6": 4.0, "p7": 5.0, "p8": 6.0, "p5c": 8.0, "d6": 9.0, "p7c": 10.0, "p8c": 11.0}
    cascode_tracks = {"p5c": 3.0, "p7c": 4.0, "p8c": 5.0, "pgc": 7.0, "ir5": 8.0, "ictat": 9.0,
                      "g6": 10.0, "vss": 11.0, "d6": 12.0, "d6g": 13.0}
    joins = {}

    def track(net, y, x_end, x_start=None):
        start = x_start if x_start is not None else spines.get(net, x_port)
        cell.wire("metal2", start, y, x_end, y)
        joins.setdefault(net, []).append(y)

    # mirror rows: upper halves from vdd, lower halves in series below them
    for row, y0, tracks in ((upper, y_upper, upper_tracks), (lower, y_lower, lower_tracks)):
        for net, offset in tracks.items():
            track(net, y0 + offset, row[-1].box.x2)
        gate_y = top_pads(row[0])[0].cy
        track("pgc", gate_y, row[-1].box.x2)
        for role, inst in zip(CTAT_ORDER, row):
            if role == "dummy":
                tie(cell, inst)
                continue
            left, right = inst.stripes()
            if row is upper:
                source, drain = "vdd", "p" + role
            else:
                source, drain = "p" + role, {"5": "p5c", "6": "d6", "7": "p7c", "8": "p8c"}[role]
            tap(cell, left.cx, y0 + tracks[source])
            tap(cell, right.cx, y0 + tracks[drain])
            pad = top_pads(inst)[0]
            tap(cell, pad.cx, pad.cy)
        y_guard = join_guards(cell, row, spines["vdd"])
        tap(cell, spines["vdd"], y_guard)
        joins["vdd"].append(y_guard)

    # cascodes: sources on the outer stripes, drains between, pcas on the gate pads
    drains = {"5": "pgc", "7": "ir5", "8": "ictat"}
    end = cascodes[-2].box.x2
    for net in ("p5c", "p7c", "p8c"):
        track(net, y_cascode + cascode_tracks[net], end)
    track("ir5", y_cascode + cascode_tracks["ir5"], end)
    track("ictat", y_cascode + cascode_tracks["ictat"], end)
    track("pgc", y_cascode + cascode_tracks["pgc"], mn5.box.x2)
    pcas_y = top_pads(cascodes[0])[0].cy
    track("pcas", pcas_y, end)
    for role, inst in zip(CASCODE_ORDER, cascodes):
        if role == "dummy":
            tie(cell, inst)
            continue
        for k, stripe in enumerate(inst.stripes()):
            net = "p" + role + "c" if k % 2 == 0 else drains[role]
            tap(cell, stripe.cx, y_cascode + cascode_tracks[net])
        for pad in top_pads(inst):
            tap(cell, pad.cx, pad.cy)
    y_guard = join_guards(cell, cascodes, spines["vdd"])
    tap(cell, spines["vdd"], y_guard)
    joins["vdd"].append(y_guard)

    # MN5 from pgc to g6, gate on d6g
    track("g6", y_cascode + cascode_tracks["g6"], mn5.box.x2)
    track("d6g", y_cascode + cascode_tracks["d6g"], mn5.box.x2)
    left, right = mn5.stripes()
    tap(cell, left.cx, y_cascode + cascode_tracks["pgc"])
    tap(cell, right.cx, y_cascode + cascode_tracks["g6"])
    pad = top_pads(mn5)[0]
    tap(cell, pad.cx, pad.cy)
    cell.wire("metal2", pad.cx, pad.cy, pad.cx, y_cascode + cascode_tracks["d6g"])

    # MCC6 gate on d6, channel ends and both guard rings on vss
    track("vss", y_cascode + cascode_tracks["vss"], mcc6.box.x2)
    track("d6", y_cascode + cascode_tracks["d6"], mcc6.box.x2)
    for stripe in mcc6.stripes():
        tap(cell, stripe.cx, y_cascode + cascode_tracks["vss"])
    pad = top_pads(mcc6)[0]
    tap(cell, pad.cx, pad.cy)
    cell.wire("metal2", pad.cx, pad.cy, pad.cx, y_cascode + cascode_tracks["d6"])
    y_guard = join_guards(cell, [mn5, mcc6])
    x_sink = mcc6.stripes()[-1].cx
    tap(cell, x_sink, y_guard)
    cell.wire("metal2", x_sink, y_guard, x_sink, y_cascode + cascode_tracks["vss"])

    # channel lines
    for net, x in spines.items():
        spine(cell, x, joins[net])

    # labels on the left edge
    for net in ("pcas", "ir5", "ictat", "g6", "vss", "d6g"):
        cell.label(net, "metal2", x_port + 0.3, joins[net][0])
    cell.label("vdd", "metal3", spines["vdd"], joins["vdd"][0])
    cell.label("pgc", "metal3", spines["pgc"], y_cascode + cascode_tracks["pgc"])
    cell.label("d6", "metal3", spines["d6"], y_cascode + cascode_tracks["d6"])
    return cell


# Exponential current generator (bgr_exp)

def draw_exp(lib):
    metal = dict(nf=1, full_metal=1, viagb=100, viagt=0)
    units = {
        "mirror": lib.device(PFET, w=40, l=20, **metal),
        "sense": lib.device(PFET, w=24, l=20, **metal),
        "cascode": lib.device(PFET, w=20, l=4, **metal),
        "mc9": lib.device(PFET, w=6, l=2, **metal),
        "mcc8": lib.device(NFET, w=40, l=20, **metal),
        "mn9": lib.device(NFET, w=4, l=2, **metal),
        "mn8": lib.device(NFET, w=20, l=1, **metal),
    }
    return lambda: _draw_exp(units)


def gate_pad(inst, side):
    """Gate pad of a MOS of any width: a flat metal1 bar other than the guard bar."""
    pads = [r for r in inst.metal1 if r.x2 - r.x1 >= r.y2 - r.y1 and r.y1 > inst.box.y1 + 0.3]
    return max(pads, key=lambda r: r.cy) if side == "top" else min(pads, key=lambda r: r.cy)


def _draw_exp(units):
    cell = Cell("bgr_exp")
    gap, row_gap = 0.8, 3.0

    def contact(stripe, y):
        cell.paint("metal1", stripe.cx - 0.16, y - 0.16, stripe.cx + 0.16, y + 0.16)
        cell.via("via1", stripe.cx, y)

    def strap(net, y, xs):
        cell.wire("metal2", min(xs), y, max(xs), y)
        return (net, y)

    def gate_up(inst, y):
        pad = gate_pad(inst, "top")
        contact(pad, pad.cy)
        cell.wire("metal2", pad.cx, pad.cy, pad.cx, y)
        return pad.cx

    def gate_down(inst, y):
        pad = gate_pad(inst, "bottom")
        contact(pad, pad.cy)
        cell.wire("metal2", pad.cx, pad.cy, pad.cx, y)
        return pad.cx

    def link(x, y1, y2):
        cell.via("via2", x, y1)
        cell.via("via2", x, y2)
        cell.wire("metal3", x, y1, x, y2)

    def join_guards(insts, x_left, y_strap):
        bars = [inst.guard_bars()[0] for inst in insts]
        cell.paint("metal1", x_left - 0.16, bars[0].y1, bars[-1].x2, bars[0].y2)
        cell.wire("metal1", x_left, bars[0].cy, x_left, y_strap)
        contact(Rect(x_left, y_strap, x_left, y_strap), y_strap)

    mirror, sense, cascode = units["mirror"], units["sense"], units["cascode"]
    pitch = mirror.width + gap
    column = [k * pitch for k in range(5)]
    trunk = -2.5

    # NMOS row along the bottom: MCC8, MN9, MN8
    mcc8 = cell.place(units["mcc8"], 10.0, 0.0)
    mn9 = cell.place(units["mn9"], mcc8.box.x2 + gap, 0.0)
    mn8 = cell.place(units["mn8"], mn9.box.x2 + gap, 0.0)
    top_n = mcc8.box.y2

    # cascode row: MC10 and MC12 halves as ABBA between dummies, MC9 beside them
    y_c = top_n + 5.0
    centre = column[1] + pitch - gap / 2
    step = cascode.width + gap
    start = centre - (6 * step - gap) / 2
    roles_c = ["dummy", "mc10", "mc12", "mc12", "mc10", "dummy"]
    row_c = [(role, cell.place(cascode, start + k * step, y_c)) for k, role in enumerate(roles_c)]
    top_c = row_c[0][1].box.y2
    mc9 = cell.place(units["mc9"], column[4] + 9.0, top_c - units["mc9"].height)

    # lower and upper mirror rows, crossed so each series pair sits on a diagonal
    y_b = top_c + row_gap
    roles_b = ["dummy", "mp12b", "mp10b", "dummy"]
    row_b = [(role, cell.place(mirror, column[k], y_b)) for k, role in enumerate(roles_b)]
    mp9b = cell.place(sense, column[4], y_b + mirror.height - sense.height)
    top_b = y_b + mirror.height
    y_t = top_b + row_gap
    roles_t = ["dummy", "mp10t", "mp12t", "dummy"]
    row_t = [(role, cell.place(mirror, column[k], y_t)) for k, role in enumerate(roles_t)]
    mp9t = cell.place(sense, column[4], y_t + mirror.height - sense.height)
    top_t = y_t + mirror.height
    right = mp9t.box.x2 + 2.0

    # one well over every PMOS, all bodies on vdd
    cell.paint("nwell", column[0] - 0.6, y_c - 0.6, mp9t.box.x2 + 0.6, top_t + 0.6)

    # link columns on metal3
    x_pe, x_p10, x_p12, x_p9 = 40.0, column[1] + mirror.width + 1.0, column[2] + mirror.width + 1.0, mp9t.box.x2 + 0.5
    x_p10c, x_p12c, x_p9c, x_pg = 60.0, 48.0, mp9b.box.x2 - 4.5, column[4] + 5.0
    x_iexp, x_g8, x_g8c, x_d10 = 46.0, 22.0, mc9.box.x2 + 1.0, 36.0
    bottom = -5.0

    # upper row: sources on vdd, drains p10, p12, p9
    by_role = dict(row_t)
    levels = {"vdd": y_t + 38, "p10": y_t + 30, "p12": y_t + 26, "p9": y_t + 22}
    for role, inst in row_t:
        left, right_stripe = inst.stripes()
        contact(left, levels["vdd"])
        if role == "dummy":
            contact(right_stripe, levels["vdd"])
            pad = gate_pad(inst, "top")
            contact(pad, pad.cy)
            cell.wire("metal2", pad.cx, pad.cy, pad.cx, levels["vdd"])
        else:
            contact(right_stripe, levels["p10" if role == "mp10t" else "p12"])
    left, right_stripe = mp9t.stripes()
    contact(left, levels["vdd"])
    contact(right_stripe, levels["p9"])
    strap("vdd", levels["vdd"], [trunk, mp9t.stripes()[1].cx])
    strap("p10", levels["p10"], [by_role["mp10t"].stripes()[1].cx, x_p10])
    strap("p12", levels["p12"], [by_role["mp12t"].stripes()[1].cx, x_p12])
    strap("p9", levels["p9"], [mp9t.stripes()[1].cx, x_p9])
    gate_t = top_t + 1.0
    pe_t = [gate_up(by_role[role], gate_t) for role in ("mp10t", "mp12t")]
    cell.wire("metal2", min(pe_t), gate_t, max(pe_t), gate_t)
    pg_t = gate_up(mp9t, gate_t)
    cell.wire("metal2", x_pg, gate_t, right, gate_t)
    join_guards([inst for _, inst in row_t], -1.5, levels["vdd"])
    upper = levels

    # lower row: p12 and p10 in, p12c and p10c out, MP9b from p9 to p9c
    by_role = dict(row_b)
    levels = {"vdd": y_b + 38, "p12": y_b + 34, "p10": y_b + 30, "p9": y_b + 26,
              "p12c": y_b + 22, "p10c": y_b + 18, "p9c": y_b + 20}
    for role, inst in row_b:
        left, right_stripe = inst.stripes()
        if role == "dummy":
            contact(left, levels["vdd"])
            contact(right_stripe, levels["vdd"])
            pad = gate_pad(inst, "top")
            contact(pad, pad.cy)
            cell.wire("metal2", pad.cx, pad.cy, pad.cx, levels["vdd"])
        else:
            pair = role[2:4]
            contact(left, levels[f"p{pair}"])
            contact(right_stripe, levels[f"p{pair}c"])
    left, right_stripe = mp9b.stripes()
    contact(left, levels["p9"])
    contact(right_stripe, levels["p9c"])
    strap("vdd", levels["vdd"], [trunk, row_b[-1][1].stripes()[1].cx])
    strap("p12", levels["p12"], [by_role["mp12b"].stripes()[0].cx, x_p12])
    strap("p10", levels["p10"], [by_role["mp10b"].stripes()[0].cx, x_p10])
    strap("p9", levels["p9"], [left.cx, x_p9])
    strap("p12c", levels["p12c"], [by_role["mp12b"].stripes()[1].cx, x_p12c])
    strap("p10c", levels["p10c"], [by_role["mp10b"].stripes()[1].cx, x_p10c])
    strap("p9c", levels["p9c"], [right_stripe.cx, x_p9c])
    gate_b = top_b + 1.0
    pe_b = [gate_up(by_role[role], gate_b) for role in ("mp12b", "mp10b")]
    cell.wire("metal2", min(pe_b), gate_b, max(pe_b), gate_b)
    pg_b = gate_up(mp9b, gate_b)
    cell.wire("metal2", x_pg, gate_b, pg_b, gate_b)
    join_guards([inst for _, inst in row_b], -1.5, levels["vdd"])
    for net, x in (("p10", x_p10), ("p12", x_p12), ("p9", x_p9)):
        link(x, levels[net], upper[net])
    link(x_pg, gate_b, gate_t)
    lower = levels

    # cascode row: sources p10c and p12c, drains pe and iexp, MC9 from p9c to g8
    levels = {"vdd": y_c + 19, "p10c": y_c + 16, "p12c": y_c + 13, "pe": y_c + 10, "iexp": y_c + 7,
              "p9c": mc9.box.y1 + 5.5, "g8": mc9.box.y1 + 3.0}
    drains = {"mc10": "pe", "mc12": "iexp"}
    gates_c = []
    for role, inst in row_c:
        left, right_stripe = inst.stripes()
        if role == "dummy":
            contact(left, levels["vdd"])
            contact(right_stripe, levels["vdd"])
            pad = gate_pad(inst, "top")
            contact(pad, pad.cy)
            cell.wire("metal2", pad.cx, pad.cy, pad.cx, levels["vdd"])
        else:
            contact(left, levels[f"p{role[2:]}c"])
            contact(right_stripe, levels[drains[role]])
    gate_c = top_c + 1.0
    for role, inst in row_c:
        if role != "dummy":
            gates_c.append(gate_up(inst, gate_c))
    left, right_stripe = mc9.stripes()
    contact(left, levels["p9c"])
    contact(right_stripe, levels["g8"])
    gates_c.append(gate_up(mc9, gate_c))
    cell.wire("metal2", min(gates_c), gate_c, right, gate_c)
    stripes = {role: [inst.stripes() for r, inst in row_c if r == role] for role in ("mc10", "mc12")}
    strap("vdd", levels["vdd"], [trunk, row_c[-1][1].stripes()[1].cx])
    strap("p10c", levels["p10c"], [s[0].cx for s in stripes["mc10"]] + [x_p10c])
    strap("p12c", levels["p12c"], [s[0].cx for s in stripes["mc12"]] + [x_p12c])
    strap("pe", levels["pe"], [s[1].cx for s in stripes["mc10"]] + [x_pe])
    strap("iexp", levels["iexp"], [s[1].cx for s in stripes["mc12"]] + [x_iexp])
    strap("p9c", levels["p9c"], [left.cx, x_p9c])
    strap("g8", levels["g8"], [right_stripe.cx, x_g8c])
    join_guards([inst for _, inst in row_c], row_c[0][1].box.x1 - 1.5, levels["vdd"])
    for net, x in (("p10c", x_p10c), ("p12c", x_p12c), ("p9c", x_p9c)):
        link(x, levels[net], lower[net])
    cell.wire("metal2", trunk, levels["vdd"], trunk, upper["vdd"])

    # NMOS row: MCC8 and MN9 sources on vss, MN9 gate and MN8 source on d10, MN8 drain on pe
    rows_n = {"vss": 3.8, "mn9_drain": 2.0, "d10": 7.0, "pe": 14.0, "g8": -1.5}
    for stripe in mcc8.stripes():
        contact(stripe, rows_n["vss"])
    sink, drain9 = mn9.stripes()
    contact(sink, rows_n["vss"])
    contact(drain9, rows_n["mn9_drain"])
    cell.wire("metal2", drain9.cx, rows_n["mn9_drain"], drain9.cx, rows_n["g8"])
    source8, drain8 = mn8.stripes()
    contact(source8, rows_n["d10"])
    contact(drain8, rows_n["pe"])
    gate9 = gate_up(mn9, rows_n["d10"])
    strap("d10", rows_n["d10"], [gate9, source8.cx, x_d10])
    strap("pe", rows_n["pe"], [drain8.cx, x_pe])
    cap_gate = gate_down(mcc8, rows_n["g8"])
    strap("g8", rows_n["g8"], [cap_gate, drain9.cx, x_g8])
    gate8 = gate_down(mn8, bottom)
    strap("vss", rows_n["vss"], [trunk - 1.5, sink.cx])
    join_guards([mcc8, mn9, mn8], mcc8.box.x1 - 1.5, rows_n["vss"])

    # pe from MN8 up through the cascode drains to both mirror gate lines
    cell.via("via2", x_pe, rows_n["pe"])
    cell.via("via2", x_pe, levels["pe"])
    cell.via("via2", x_pe, gate_b)
    cell.via("via2", x_pe, gate_t)
    cell.wire("metal3", x_pe, rows_n["pe"], x_pe, gate_t)

    # g8 from the capacitor and MN9 up to MC9 through the gap above the NMOS row
    y_gap = top_n + 2.0
    cell.via("via2", x_g8, rows_n["g8"])
    cell.via("via2", x_g8, y_gap)
    cell.wire("metal3", x_g8, bottom, x_g8, y_gap)
    cell.wire("metal2", x_g8, y_gap, x_g8c, y_gap)
    link(x_g8c, y_gap, levels["g8"])

    # d10 and iexp down to the bottom edge
    cell.via("via2", x_d10, rows_n["d10"])
    cell.wire("metal3", x_d10, bottom, x_d10, rows_n["d10"])
    cell.via("via2", x_iexp, levels["iexp"])
    cell.wire("metal3", x_iexp, bottom, x_iexp, levels["iexp"])

    # labels
    cell.label("vdd", "metal2", trunk, (levels["vdd"] + upper["vdd"]) / 2)
    cell.label("vss", "metal2", trunk - 1.2, rows_n["vss"])
    cell.label("pg", "metal2", right - 0.3, gate_t)
    cell.label("pcas", "metal2", right - 0.3, gate_c)
    cell.label("iexp", "metal3", x_iexp, bottom + 0.2)
    cell.label("g8", "metal3", x_g8, bottom + 0.2)
    cell.label("g8g", "metal2", gate8, bottom + 0.2)
    cell.label("d10", "metal3", x_d10, bottom + 0.2)
    return cell


# Trim selector (bgr_trim)

TRIM_PITCH = 7.2
# rails and lines as offsets from a band's centre line
TRIM_RAIL = 1.125
TRIM_LINES = {"vdd": 2.6, "trim": -2.6, "vss": -3.6, "vref": -4.6}
# the power-up line of each band, between vdd and select_n
TRIM_UP = 1.85


def draw_trim(lib):
    metal = dict(nf=1, full_metal=1, viagb=100, viagt=0)
    units = {
        "switch": lib.device(NFET, w=1, l=0.5, **metal),
        "nlong": lib.device(NFET, w=0.42, l=20, **metal),
        "plong": lib.device(PFET, w=0.42, l=20, **metal),
        "n1": lib.device(NFET, w=1, l=1, **metal),
        "p1": lib.device(PFET, w=1, l=1, **metal),
    }
    return lambda: _draw_trim(units)


def _draw_trim(units):
    cell = Cell("bgr_trim")
    switch = units["switch"]
    pitch = switch.width + 0.8
    centres = [-k * TRIM_PITCH for k in range(4)]

    def centred(device, x, yc):
        return cell.place(device, x, yc - device.height / 2)

    def drop(x, y1, y2):
        """A metal2 line from a via1 at y1 to a via2 at y2."""
        cell.wire("metal2", x, y1, x, y2)
        cell.via("via2", x, y2)

    # switch rows: level 1 in tap order, each later switch under the middle of its pair
    rows = [[centred(switch, k * pitch, centres[0]) for k in range(16)]]
    for level in (1, 2):
        above = rows[-1]
        rows.append([centred(switch, (above[2 * k].box.x1 + above[2 * k + 1].box.x1) / 2, centres[level])
                     for k in range(len(above) // 2)])
    # the root pair sits at the left edge to keep vref short
    rows.append([centred(switch, k * pitch, centres[3]) for k in range(2)])
    x_end = rows[0][-1].box.x2 + 1.0
    x_spine = -1.0
    x_edge = -2.0

    for level, row in enumerate(rows):
        yc = centres[level]

        # gate rails, select_n on top and select below
        top = (yc + TRIM_RAIL - 0.085, yc + TRIM_RAIL + 0.085)
        bottom = (yc - TRIM_RAIL - 0.085, yc - TRIM_RAIL + 0.085)
        x_first = row[0].box.cx - 0.3
        cell.paint("metal1", x_first, top[0], x_end, top[1])
        cell.paint("metal1", x_first, bottom[0], x_end, bottom[1])
        for k, inst in enumerate(row):
            if k % 2 == 0:
                pad = inst.gate_pads("top")[0]
                cell.paint("metal1", pad.x1, pad.y1, pad.x2, top[1])
            else:
                pad = inst.gate_pads("bottom")[0]
                cell.paint("metal1", pad.x1, bottom[0], pad.x2, pad.y2)
        for y in (yc + TRIM_RAIL, yc - TRIM_RAIL):
            tap(cell, x_end, y)
            cell.wire("metal2", x_end, y, x_end + 0.7, y)
            cell.via("via2", x_end + 0.7, y)

        # body rings along one bar, out to the vss spine
        bar = guard_metal(row[0])
        cell.paint("metal1", x_spine - 0.16, bar.y1, guard_metal(row[-1]).x2, bar.y2)
        tap(cell, x_spine, bar.cy)

        # inputs up, outputs down
        for inst in row:
            source, drain = inst.stripes()
            tap(cell, source.cx, source.cy)
            tap(cell, drain.cx, drain.cy)

    # taps to the top edge
    y_top = centres[0] + 3.6
    for k, inst in enumerate(rows[0]):
        source = inst.stripes()[0]
        cell.wire("metal2", source.cx, source.cy, source.cx, y_top)
        cell.label(f"tap{k}", "metal2", source.cx, y_top - 0.3)

    # level nodes in the channel under each row
    for level in (0, 1):
        y = centres[level] - 2.6
        for k, target in enumerate(rows[level + 1]):
            outputs = [rows[level][2 * k + j].stripes()[1].cx for j in (0, 1)]
            entry = target.stripes()[0]
            xs = outputs + [entry.cx]
            cell.wire("metal2", min(xs), y, max(xs), y)
            for x in outputs:
                cell.wire("metal2", x, centres[level], x, y)
            cell.wire("metal2", entry.cx, entry.cy, entry.cx, y)
    # level 3 on two tracks: the left pair above, the right pair below
    for k, y in ((0, centres[2] - 2.6), (1, centres[2] - 3.6)):
        outputs = [rows[2][2 * k + j].stripes()[1].cx for j in (0, 1)]
        entry = rows[3][k].stripes()[0]
        xs = outputs + [entry.cx]
        cell.wire("metal2", min(xs), y, max(xs), y)
        for x in outputs:
            cell.wire("metal2", x, centres[2], x, y)
        cell.wire("metal2", entry.cx, entry.cy, entry.cx, y)

    # vref from both root outputs to the left edge on metal3
    y_vref = centres[3] + TRIM_LINES["vref"]
    outputs = [inst.stripes()[1].cx for inst in rows[3]]
    for x in outputs:
        drop(x, centres[3], y_vref)
    cell.wire("metal3", x_edge, y_vref, max(outputs), y_vref)

    # tree vss spine down to the lowest vss line
    y_vss = centres[3] + TRIM_LINES["vss"]
    drop(x_spine, guard_metal(rows[0][0]).cy, y_vss)

    # pin stages beside the tree, one band per pin, and the power-up level in a fifth band
    np_gap = 1.8
    x_right = None
    y_up = centres[0] + TRIM_UP
    for pin, yc in enumerate(centres):
        lines = {net: yc + offset for net, offset in TRIM_LINES.items() if net != "vref"}
        x = x_end + 1.5
        xn = centred(units["n1"], x, yc)
        xin = centred(units["n1"], xn.box.x2 + 0.8, yc)
        xp = centred(units["p1"], xin.box.x2 + np_gap, yc)
        xip = centred(units["plong"], xp.box.x2 + 0.8, yc)
        pull = centred(units["nlong"], xip.box.x2 + np_gap, yc)
        keeper = centred(units["nlong"], pull.box.x2 + 0.8, yc)
        x_right = keeper.box.x2 + 1.0
        y_sn, y_s = yc + TRIM_RAIL, yc - TRIM_RAIL
        y_powerup = yc + TRIM_UP

        # select_n and select lines on metal3 from the tree rails, on to the keeper's gate
        keeper_gate = y_s if pin == 3 else y_sn
        cell.wire("metal3", x_end + 0.7, y_sn, keeper.box.cx if pin < 3 else xip.stripes()[0].cx, y_sn)
        cell.wire("metal3", x_end + 0.7, y_s, keeper.box.cx if pin == 3 else xp.stripes()[0].cx, y_s)
        cell.label(f"select{pin}", "metal3", x_end + 1.2, y_s, port=False)

        def tie(inst, stripe, net):
            """A supply stripe and the ring under it on one metal2 line to the supply line."""
            bar = guard_metal(inst)
            tap(cell, stripe.cx, stripe.cy)
            tap(cell, stripe.cx, bar.cy)
            ys = (bar.cy, stripe.cy, lines[net])
            low, high = min(ys), max(ys)
            cell.wire("metal2", stripe.cx, low, stripe.cx, high)
            cell.via("via2", stripe.cx, lines[net])

        def rise(stripe, y):
            tap(cell, stripe.cx, stripe.cy)
            drop(stripe.cx, stripe.cy, y)

        # MN: gate select_n, drain select, source vss
        pad = xn.gate_pads("top")[0]
        tap(cell, pad.cx, pad.cy)
        drop(pad.cx, pad.cy, y_sn)
        left, right = xn.stripes()
        rise(left, y_s)
        tie(xn, right, "vss")

        # MIN: gate on the pin, drain select_n, source vss
        pad = xin.gate_pads("bottom")[0]
        tap(cell, pad.cx, pad.cy)
        drop(pad.cx, pad.cy, lines["trim"])
        left, right = xin.stripes()
        rise(left, y_sn)
        tie(xin, right, "vss")

        # MP: gate select_n, drain select, source vdd
        pad = xp.gate_pads("top")[0]
        tap(cell, pad.cx, pad.cy)
        drop(pad.cx, pad.cy, y_sn)
        left, right = xp.stripes()
        rise(left, y_s)
        tie(xp, right, "vdd")

        # MIP: gate on the pin, drain select_n, source vdd
        pad = gate_pad(xip, "bottom")
        tap(cell, xip.box.cx, pad.cy)
        drop(xip.box.cx, pad.cy, lines["trim"])
        left, right = xip.stripes()
        rise(left, y_sn)
        tie(xip, right, "vdd")

        # power-up pull and keeper, NMOS both, so the pin meets only n+: the left stripe on
        # the supply of the pin's open level, the right one on the pin, rings on vss
        supply = "vdd" if pin == 3 else "vss"
        for inst, y_gate in ((pull, y_powerup), (keeper, keeper_gate)):
            left, right = inst.stripes()
            rise(left, lines[supply])
            rise(right, lines["trim"])
            side = "bottom" if y_gate < yc else "top"
            pad = gate_pad(inst, side)
            tap(cell, inst.box.cx, pad.cy)
            drop(inst.box.cx, pad.cy, y_gate)
        bars = guard_metal(pull), guard_metal(keeper)
        cell.paint("metal1", bars[0].x1, bars[0].y1, bars[1].x2, bars[0].y2)
        x_ring = (pull.box.x2 + keeper.box.x1) / 2
        tap(cell, x_ring, bars[0].cy)
        drop(x_ring, bars[0].cy, lines["vss"])
        cell.wire("metal3", pull.box.cx, y_powerup, x_right + 2.0, y_powerup)
        cell.via("via2", x_right + 2.0, y_powerup)

        # band lines to the supply spines on the right
        trim_end = keeper.stripes()[1].cx
        cell.wire("metal3", x_edge, lines["trim"], trim_end, lines["trim"])
        cell.wire("metal3", x_end + 1.0 if pin < 3 else x_edge, lines["vss"], x_right + 1.0, lines["vss"])
        cell.via("via2", x_right + 1.0, lines["vss"])
        cell.wire("metal3", x_end + 1.0 if pin > 0 else x_edge, lines["vdd"], x_right, lines["vdd"])
        cell.via("via2", x_right, lines["vdd"])
        cell.label(f"trim{pin}", "metal3", x_edge + 0.3, lines["trim"])

    # power-up level: MB pulls powerup_n down while pup is high against two long PMOS,
    # and an inverter gives powerup
    yc = centres[3] - TRIM_PITCH
    lines = {net: yc + offset for net, offset in TRIM_LINES.items() if net in ("vdd", "vss")}
    y_n, y_p, y_pup = yc + TRIM_RAIL, yc - TRIM_RAIL, yc + TRIM_UP
    mb = centred(units["n1"], x_end + 1.5, yc)
    bn = centred(units["n1"], mb.box.x2 + 0.8, yc)
    bp = centred(units["p1"], bn.box.x2 + np_gap, yc)
    load_b = centred(units["plong"], bp.box.x2 + 0.8, yc)
    load_a = centred(units["plong"], load_b.box.x2 + 0.8, yc)
    cell.paint("nwell", load_b.box.x1 - 0.475, yc - 1.695, load_a.box.x2 + 0.475, yc + 1.695)

    def tie_up(inst, stripe, net):
        bar = guard_metal(inst)
        tap(cell, stripe.cx, stripe.cy)
        tap(cell, stripe.cx, bar.cy)
        ys = (bar.cy, stripe.cy, lines[net])
        cell.wire("metal2", stripe.cx, min(ys), stripe.cx, max(ys))
        cell.via("via2", stripe.cx, lines[net])

    def hook(inst, y_gate, y_drain, source):
        """Gate pad down to its line, left stripe (drain) down to its line, right stripe to the source."""
        pad = inst.gate_pads("top")[0]
        tap(cell, pad.cx, pad.cy)
        drop(pad.cx, pad.cy, y_gate)
        left, right = inst.stripes()
        tap(cell, left.cx, left.cy)
        drop(left.cx, left.cy, y_drain)
        tie_up(inst, right, source)
        return pad

    # MB: gate pup, drain powerup_n, source vss
    pad = hook(mb, y_pup, y_n, "vss")
    cell.wire("metal3", x_end + 0.5, y_pup, pad.cx, y_pup)
    cell.label("pup", "metal3", x_end + 0.8, y_pup)

    # inverter: gates on powerup_n, drains on powerup
    for inst, net in ((bn, "vss"), (bp, "vdd")):
        hook(inst, y_n, y_p, net)

    # load: two long PMOS in series from vdd to powerup_n, gates on vss
    b_left, b_right = load_b.stripes()
    a_left, a_right = load_a.stripes()
    tie_up(load_b, b_left, "vdd")
    cell.paint("metal1", b_right.x1, b_right.cy - 0.115, a_left.x2, b_right.cy + 0.115)
    tap(cell, a_right.cx, a_right.cy)
    drop(a_right.cx, a_right.cy, y_n)
    bars = guard_metal(load_b), guard_metal(load_a)
    cell.paint("metal1", bars[0].x1, bars[0].y1, bars[1].x2, bars[0].y2)
    for inst in (load_b, load_a):
        pad = gate_pad(inst, "bottom")
        tap(cell, inst.box.cx, pad.cy)
        drop(inst.box.cx, pad.cy, lines["vss"])

    # band lines: powerup_n between the stages, powerup out to its spine
    cell.wire("metal3", mb.stripes()[0].cx, y_n, a_right.cx, y_n)
    cell.wire("metal3", bn.stripes()[0].cx, y_p, x_right + 2.0, y_p)
    cell.via("via2", x_right + 2.0, y_p)
    cell.label("powerup", "metal3", x_right + 1.6, y_p, port=False)
    cell.wire("metal3", x_end + 1.0, lines["vss"], x_right + 1.0, lines["vss"])
    cell.via("via2", x_right + 1.0, lines["vss"])
    cell.wire("metal3", x_end + 1.0, lines["vdd"], x_right, lines["vdd"])
    cell.via("via2", x_right, lines["vdd"])

    # supply spines and the powerup spine
    cell.wire("metal2", x_right, centres[0] + TRIM_LINES["vdd"], x_right, lines["vdd"])
    cell.wire("metal2", x_right + 1.0, centres[0] + TRIM_LINES["vss"], x_right + 1.0, lines["vss"])
    cell.wire("metal2", x_right + 2.0, y_up, x_right + 2.0, y_p)

    # labels on the left edge
    cell.label("vdd", "metal3", x_edge + 0.3, centres[0] + TRIM_LINES["vdd"])
    cell.label("vss", "metal3", x_edge + 0.3, y_vss)
    cell.label("vref", "metal3", x_edge + 0.3, y_vref)
    return cell


# ---------------------------------------------------------------------------------------------
# Top cell (abecurve): the leaves in one row between two wiring channels

# bgr_exp sits beside the core so that pg, the PTAT mirror's gate line, which it shares with
# the start-up, the bias lines and the IE mirror, spans four leaves and not the whole row:
# pg's track couples to ground and to its neighbours, which holds pg back from the supply
# nets that follow the supply at frequency: the mirror gates and the PMOS cascode bias; in the
# channels they keep SHIELD_GAP from every other track
SUPPLY_NETS = ("vdd", "pg", "pgc", "pcas")
SHIELD_GAP = 4.0
TOP_ORDER = ["bgr_startup", "bgr_bias", "bgr_ptat", "bgr_exp", "bgr_pnp", "bgr_res", "bgr_trim", "bgr_vgs", "bgr_ctat"]
TOP_GAP = 6.0
TRACK = 1.0
# a drop is a metal4 line from a port straight down or up into a channel
DROP_CLEAR = 0.75
SLIDE = 0.1
STACK = {"metal1": ["via1", "via2", "via3"], "metal2": ["via2", "via3"], "metal3": ["via3"]}
ABOVE = {"metal1": ["metal2", "metal3", "metal4"], "metal2": ["metal3", "metal4"], "metal3": ["metal4"]}


def read_leaf(folder, name):
    """Bounding box, port labels and own shapes of a drawn leaf, from its .mag."""
    path = Path(folder) / f"{name}.mag"
    if not path.exists():
        raise FileNotFoundError(f"{path}: draw {name} before the top cell")
    lines = path.read_text().splitlines()
    layers, layer, boxes, ports = {}, None, [], []
    transform = None
    for index, line in enumerate(lines):
        words = line.split()
        if line.startswith("<< "):
            layer = line[3:-3]
            continue
        if words[:1] == ["use"]:
            layer = None
        elif words[:1] == ["transform"]:
            transform = [int(word) for word in words[1:7]]
        elif words[:1] == ["box"] and transform:
            a, b, c, d, e, f = transform
            x1, y1, x2, y2 = (int(word) for word in words[1:5])
            corners = [(a * x + b * y + c, d * x + e * y + f) for x in (x1, x2) for y in (y1, y2)]
            boxes.append(Rect(min(p[0] for p in corners) * GRID, min(p[1] for p in corners) * GRID,
                              max(p[0] for p in corners) * GRID, max(p[1] for p in corners) * GRID))
            transform = None
        elif words[:1] == ["rect"] and layer and layer not in ("checkpaint", "labels", "properties"):
            x1, y1, x2, y2 = (int(word) * GRID for word in words[1:5])
            layers.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
        elif words[:1] == ["flabel"] and index + 1 < len(lines) and lines[index + 1].startswith("port"):
            x1, y1, x2, y2 = (int(word) * GRID for word in words[2:6])
            ports.append((words[-1], words[1], (x1 + x2) / 2, (y1 + y2) / 2))
    shapes = [rect for rects in layers.values() for rect in rects] + boxes
    # a contact is metal on both of its layers
    for contact, metals in {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
                            "via3": ("metal3", "metal4"), "mcon": ("metal1",)}.items():
        for metal in metals:
            layers.setdefault(metal, []).extend(layers.get(contact, []))
    bbox = Rect(min(r.x1 for r in shapes), min(r.y1 for r in shapes), max(r.x2 for r in shapes), max(r.y2 for r in shapes))
    return bbox, ports, {name: merge(rects) for name, rects in layers.items()}


def top_connections():
    """Map each leaf instance's ports to the top cell's nets."""
    # the netlist reader of the project's probe script, loaded by path because this
    # script's own name hides the abecurve package
    spec = importlib.util.spec_from_file_location("abecurve_probe", ROOT / "abecurve" / "probe.py")
    probe = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(probe)
    parse_subckts = probe.parse_subckts
    top = parse_subckts((ROOT / "cells" / "bgr_ref.spice").read_text())["bgr_ref"]
    connections = {}
    for instance, (nets, cell, _) in top["devices"].items():
        ports = parse_subckts((ROOT / "cells" / f"{cell}.spice").read_text())[cell]["ports"]
        if len(ports) != len(nets):
            raise ValueError(f"bgr_ref: {instance} has {len(nets)} nets for {len(ports)} ports of {cell}")
        connections[cell] = dict(zip(ports, nets))
    return top["ports"], connections


def near(rects, x, y, distance):
    return any(r.x1 - distance < x < r.x2 + distance and r.y1 - distance < y < r.y2 + distance for r in rects)


def draw_top(lib):
    return lambda: _draw_top(lib.magic.folder)


def _draw_top(folder):
    cell = Cell("bgr_ref")
    pins, connections = top_connections()

    # leaves in a row, bottoms aligned
    leaves, x = {}, 0.0
    for name in TOP_ORDER:
        bbox, ports, shapes = read_leaf(folder, name)
        dx, dy = x - bbox.x1, -bbox.y1
        cell.use(name, x, 0.0)
        moved = {layer: [r.moved(dx, dy) for r in rects] for layer, rects in shapes.items()}
        leaves[name] = (bbox.moved(dx, dy), [(net, layer, px + dx, py + dy) for net, layer, px, py in ports], moved)
        x += bbox.x2 - bbox.x1 + TOP_GAP
    bottom = min(box.y1 for box, _, _ in leaves.values()) - 3.0
    top = max(box.y2 for box, _, _ in leaves.values()) + 3.0

    # every place a port's via stack and metal4 drop could go
    wanted = []
    for name, (box, ports, shapes) in leaves.items():
        for port, layer, px, py in ports:
            net = connections[name][port]
            shape = next((r for r in shapes.get(layer, []) if r.x1 <= px <= r.x2 and r.y1 <= py <= r.y2), None)
            points = [(px, py)]
            if shape is not None and shape.x2 - shape.x1 > shape.y2 - shape.y1:
                for step in range(1, 400):
                    for candidate in (px - step * SLIDE, px + step * SLIDE):
                        if shape.x1 + 0.3 <= candidate <= shape.x2 - 0.3:
                            points.append((candidate, py))
            elif shape is not None:
                for step in range(1, 400):
                    for candidate in (py - step * SLIDE, py + step * SLIDE):
                        if shape.y1 + 0.25 <= candidate <= shape.y2 - 0.25:
                            points.append((px, candidate))
            options = []
            for vx, vy in points:
                if any(near(shapes.get(upper, []), vx, vy, 0.6) for upper in ABOVE[layer][:-1]):
                    continue
                # a port drops into its nearer channel; pg drops down wherever it can, so that
                # it needs no track in the upper channel and no bridge
                for direction in sorted(("down", "up"), key=lambda d: (net == "pg" and d == "up",
                                                                        abs(vy - (bottom if d == "down" else top)))):
                    end_y = bottom if direction == "down" else top
                    low, high = min(vy, end_y), max(vy, end_y)
                    if any(r.x1 - DROP_CLEAR < vx < r.x2 + DROP_CLEAR and r.y1 < high and low < r.y2
                           for r in shapes.get("metal4", [])):
                        continue
                    options.append((net, vx, low, high, direction, (layer, vy)))
            if not options:
                raise ValueError(f"abecurve: {name}.{port} has no place for a drop")
            wanted.append((f"{name}.{port}", options))

    def clash(first, second):
        return (abs(first[1] - second[1]) < DROP_CLEAR and first[2] - DROP_CLEAR < second[3]
                and second[2] < first[3] + DROP_CLEAR)

    # Each port drops into its nearer channel. Two drops into one channel overlap in height,
    # so within a leaf and a channel they only need to be apart in x: taking the ports in the
    # order of their rightmost place, each takes its leftmost place clear of those before it.
    chosen = {}
    for name in leaves:
        for direction in ("down", "up"):
            group = []
            for key, options in wanted:
                if key.split(".")[0] != name or options[0][4] != direction:
                    continue
                group.append((key, sorted((o for o in options if o[4] == direction), key=lambda o: o[1])))
            group.sort(key=lambda item: item[1][-1][1])
            for key, options in group:
                free = next((o for o in options if not any(clash(o, other) for other in chosen.values())), None)
                if free is None:
                    raise ValueError(f"abecurve: no free drop for {key}")
                chosen[key] = free
    drops = list(chosen.values())

    # channel tracks, one a net in each channel, and a bridge for nets in both
    channels = {"down": {}, "up": {}}
    for net, vx, _, _, direction, _ in drops:
        channels[direction].setdefault(net, [])
        channels[direction][net].append(vx)
    # In each channel the nets that follow the supply come first, then a gap, vss where the
    # channel has it, and the rest, the output string among them, so that little supply
    # ripple couples into the string; the bridges are ordered the same way.
    def side(net):
        return 0 if net in SUPPLY_NETS else 1 if net == "vss" else 2

    # vdd itself is the supply group's last track, next to the gap
    def order(net, x):
        return (side(net), net == "vdd", x)

    def place(index, net):
        return index * TRACK + (SHIELD_GAP if side(net) else 0.0)

    track_y = {}
    for direction, nets in channels.items():
        for index, net in enumerate(sorted(nets, key=lambda n: order(n, min(nets[n])))):
            track_y[direction, net] = bottom - place(index, net) if direction == "down" else top + place(index, net)
    left = min(box.x1 for box, _, _ in leaves.values()) - 3.0
    both = [net for net in channels["down"] if net in channels["up"]]
    bridge_x = {net: left - place(index, net) for index, net in enumerate(sorted(both, key=lambda n: order(n, n)))}
    pin_x = left - len(both) * TRACK - SHIELD_GAP - 1.0
    for net, bx in bridge_x.items():
        channels["down"][net].append(bx)
        channels["up"][net].append(bx)
        cell.wire("metal4", bx, track_y["down", net], bx, track_y["up", net])
        cell.via("via3", bx, track_y["down", net])
        cell.via("via3", bx, track_y["up", net])
        cell.paint("metal4", bx - 0.25, track_y["down", net] - 0.25, bx + 0.25, track_y["down", net] + 0.25)
        cell.paint("metal4", bx - 0.25, track_y["up", net] - 0.25, bx + 0.25, track_y["up", net] + 0.25)

    # top pins with no drop in a channel still get a track start
    spans = {}
    for direction, nets in channels.items():
        for net, xs in nets.items():
            start = min(xs + [pin_x]) if net in pins else min(xs)
            stop = max(max(xs), start + 1.0)
            cell.wire("metal3", start, track_y[direction, net], stop, track_y[direction, net])
            spans[direction, net] = (start, stop)

    # a metal2 sheet on vdd under each channel's supply-following tracks, so that their
    # capacitance goes to the supply they follow and not to the substrate
    for direction, nets in channels.items():
        group = [net for net in nets if side(net) == 0]
        if "vdd" not in group:
            raise ValueError(f"abecurve: the {direction} channel has supply-following tracks but no vdd")
        ys = [track_y[direction, net] for net in group]
        x1 = min(spans[direction, net][0] for net in group)
        x2 = max(spans[direction, net][1] for net in group)
        cell.paint("metal2", x1, min(ys) - 0.7, x2, max(ys) + 0.7)
        start, stop = spans[direction, "vdd"]
        for k in range(int((stop - start) // 40.0) + 1):
            cell.via("via2", min(start + 0.5 + 40.0 * k, stop - 0.5), track_y[direction, "vdd"])

    # stacked and landing vias get 0.5 um pads to meet the metals' minimum area
    def pad(layers, x, y):
        for metal in layers:
            cell.paint(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    for net, vx, low, high, direction, (layer, vy) in drops:
        for via in STACK[layer]:
            cell.via(via, vx, vy)
        pad(ABOVE[layer], vx, vy)
        cell.wire("metal4", vx, vy, vx, track_y[direction, net])
        cell.via("via3", vx, track_y[direction, net])
        pad(["metal4"], vx, track_y[direction, net])

    # pins on the left ends of their tracks
    for net in pins:
        direction = "down" if net in channels["down"] else "up"
        if net not in channels[direction]:
            raise ValueError(f"abecurve: pin {net} reaches no leaf")
        cell.label(net, "metal3", pin_x, track_y[direction, net])
    return cell


# PTAT core (bgr_ptat)

# mirror columns: MP2 in the centre with the halves of MP4 beside it, MP1 and MP3 outside
MIRROR_ORDER = ["dummy", "1", "4", "2", "4", "3", "dummy"]
CASCODE_ROW = ["dummy", "1", "4", "2", "4", "3", "dummy"]
# common-centroid pair row, A for MN1 and B for MN2
PAIR_ORDER = ["dummy", "a", "b", "b", "a", "a", "b", "b", "a", "dummy"]


def draw_ptat(lib):
    metal = dict(nf=1, full_metal=1, viagb=100, viagt=0)
    units = {
        "pair": lib.device(NFET, w=14, l=14, **metal),
        "shift": lib.device(NFET, w=8, l=8, **metal),
        "mirror": lib.device(PFET, w=40, l=20, **metal),
        "diode": lib.device(PFET, w=20, l=5, **metal),
        "cascode": lib.device(PFET, w=40, l=4, **metal),
        "mim": lib.device(MIM, w=30, l=30, nx=4, ny=4, bconnect=1, tconnect=1),
    }
    return lambda: _draw_ptat(units)


def _draw_ptat(units):
    cell = Cell("bgr_ptat")
    pair, shift, mirror, cascode = units["pair"], units["shift"], units["mirror"], units["cascode"]
    mirror_units = [units["diode"] if role == "3" else mirror for role in MIRROR_ORDER]

    def stack(x, y):
        tap(cell, x, y)
        cell.via("via2", x, y)

    # pair row at the bottom, cascode row and MN3 above it, mirror rows on top; MN3's drains
    # reach up to a pg track above the cascode row
    y_pair = 4.0
    y_band = y_pair + pair.height + 5.0
    y_pg = y_band + max(cascode.height, 16.0 + shift.height) + 6.0
    y_lower = y_pg + 6.0
    y_upper = y_lower + mirror.height + ROW_GAP
    pairs = place_row(cell, [pair] * len(PAIR_ORDER), 0, y_pair)
    cascodes = place_row(cell, [cascode] * len(CASCODE_ROW), 0, y_band)
    # MN3 sits above node a's cascode-row track, which runs on past it to a's line
    y_shift = y_band + 16.0
    shifts = place_row(cell, [shift, shift], cascodes[-1].box.x2 + 4.0, y_shift)
    # MP3 keeps a mirror unit's slot, so the columns stay on one pitch
    slots = [k * (mirror.width + ROW_GAP) for k in range(len(MIRROR_ORDER))]
    lower = [cell.place(device, x, y_lower) for device, x in zip(mirror_units, slots)]
    upper = [cell.place(device, x, y_upper) for device, x in zip(mirror_units, slots)]
    # the mirror rows' well reaches down under the pg track above the cascode row and left under
    # the pg and pcas lines of the channel, so that they couple to the supply and not to the
    # substrate
    cell.paint("nwell", -14.5, y_pg - 1.5, upper[-1].box.x2 + 0.6, y_upper + mirror.height + 0.6)

    # left channel: inner nets at 1 um, lines that reach the bottom edge at 2 um
    inner = ["p1", "p2", "p3", "p4", "p1c", "p2c", "p3c", "p4c", "ng"]
    lines = {net: -1.5 - k for k, net in enumerate(inner)}
    # iptat, which feeds the output string, keeps vss between it and the supply's lines
    for k, net in enumerate(["pg", "pcas", "vdd", "vss", "iptat"]):
        lines[net] = -11.5 - 2.0 * k
    joins = {net: [] for net in lines}
    x_a = upper[-1].box.x2 - 16.0

    def track(net, y, x_end, x_start=None):
        start = lines[net] if x_start is None else x_start
        cell.wire("metal2", start, y, x_end, y)
        if x_start is None:
            joins[net].append(y)

    # mirror rows: upper halves from vdd, lower halves in series below them
    upper_tracks = {"vdd": 3.0, "p1": 5.0, "p2": 7.0, "p3": 9.0, "p4": 11.0}
    lower_tracks = {"p1": 3.0, "p2": 5.0, "p3": 7.0, "p4": 9.0, "p1c": 12.0, "p2c": 14.0, "p3c": 16.0, "p4c": 18.0}
    for row, y0, tracks in ((upper, y_upper, upper_tracks), (lower, y_lower, lower_tracks)):
        for net, offset in tracks.items():
            track(net, y0 + offset, row[-1].box.x2)
        gate_y = top_pads(row[0])[0].cy
        track("pg", gate_y, row[-1].box.x2)
        for role, inst in zip(MIRROR_ORDER, row):
            if role == "dummy":
                tie(cell, inst)
                continue
            left, right = inst.stripes()
            source, drain = ("vdd", "p" + role) if row is upper else ("p" + role, "p" + role + "c")
            tap(cell, left.cx, y0 + tracks[source])
            tap(cell, right.cx, y0 + tracks[drain])
            pad = top_pads(inst)[0]
            tap(cell, pad.cx, pad.cy)
            # the shorter MP3 reaches up to the row's gate track
            if pad.cy < gate_y - 0.5:
                cell.wire("metal2", pad.cx, pad.cy, pad.cx, gate_y)
        y_guard = join_guards(cell, row, lines["vdd"])
        stack(lines["vdd"], y_guard)
        joins["vdd"].append(y_guard)

    # cascode row: sources from the lower mirror row, drains a, ng, pg and iptat
    cascode_tracks = {"p1c": 3.0, "p2c": 5.0, "p3c": 7.0, "p4c": 9.0, "a": 12.0, "ng": 14.0, "pg": 16.0, "iptat": 18.0}
    drains = {"1": "a", "2": "ng", "3": "pg", "4": "iptat"}
    for net, offset in cascode_tracks.items():
        if net == "a":
            track(net, y_band + offset, x_a, cascodes[0].box.x1)
        else:
            track(net, y_band + offset, cascodes[-1].box.x2)
    pcas_y = top_pads(cascodes[0])[0].cy
    track("pcas", pcas_y, cascodes[-1].box.x2)
    for role, inst in zip(CASCODE_ROW, cascodes):
        if role == "dummy":
            tie(cell, inst)
            continue
        left, right = inst.stripes()
        tap(cell, left.cx, y_band + cascode_tracks["p" + role + "c"])
        tap(cell, right.cx, y_band + cascode_tracks[drains[role]])
        pad = top_pads(inst)[0]
        tap(cell, pad.cx, pad.cy)
    y_guard = join_guards(cell, cascodes, lines["vdd"])
    stack(lines["vdd"], y_guard)
    joins["vdd"].append(y_guard)

    # MN3: sources on e3 low on the stripes, drains up to the pg track above the cascode row,
    # gates on ag along the bottom pads
    stripe = shifts[0].stripes()[0]
    y_e3, y_drain = stripe.y1 + 0.3 * (stripe.y2 - stripe.y1), stripe.y1 + 0.7 * (stripe.y2 - stripe.y1)
    track("pg", y_pg, shifts[-1].box.x2)
    cell.wire("metal2", shifts[0].box.x1, y_e3, shifts[-1].box.x2, y_e3)
    for inst in shifts:
        left, right = inst.stripes()
        tap(cell, left.cx, y_e3)
        tap(cell, right.cx, y_drain)
        cell.wire("metal2", right.cx, y_drain, right.cx, y_pg)
    ag_pads = [gate_pad(inst, "bottom") for inst in shifts]
    for pad in ag_pads:
        tap(cell, pad.cx, pad.cy)
    y_ag = ag_pads[0].cy
    cell.wire("metal2", ag_pads[0].cx, y_ag, ag_pads[-1].cx, y_ag)
    y_guard = join_guards(cell, shifts)
    # the guard ring down to the vss track on metal1, under node a's metal2 track
    x_sink = shifts[0].box.x1 + 1.0
    y_vss = y_band - 2.0
    cell.wire("metal1", x_sink, y_guard, x_sink, y_vss)
    tap(cell, x_sink, y_vss)
    track("vss", y_vss, x_sink)
    x_e3, x_ag = shifts[0].box.cx, shifts[1].box.cx
    cell.via("via2", x_e3, y_e3)
    cell.wire("metal3", x_e3, 0.0, x_e3, y_e3)
    cell.via("via2", x_ag, y_ag)
    cell.wire("metal3", x_ag, 0.0, x_ag, y_ag)

    # pair row: sources on e1 and r1t, MN1 drains on a, MN2 drains and every gate on ng
    pair_tracks = {"e1": 3.0, "r1t": 5.0, "a": 8.0, "ng_drain": 11.0}
    roles = list(zip(PAIR_ORDER, pairs))
    firsts = {role: [inst for r, inst in roles if r == role] for role in ("a", "b")}
    cell.wire("metal2", firsts["a"][0].stripes()[0].cx, y_pair + 3.0, firsts["a"][-1].stripes()[0].cx, y_pair + 3.0)
    cell.wire("metal2", firsts["b"][0].stripes()[0].cx, y_pair + 5.0, firsts["b"][-1].stripes()[0].cx, y_pair + 5.0)
    cell.wire("metal2", firsts["a"][0].stripes()[1].cx, y_pair + 8.0, max(x_a, firsts["a"][-1].stripes()[1].cx), y_pair + 8.0)
    ng_y = top_pads(pairs[0])[0].cy
    track("ng", ng_y, pairs[-2].box.x2)
    for role, inst in roles:
        if role == "dummy":
            tie(cell, inst)
            continue
        left, right = inst.stripes()
        tap(cell, left.cx, y_pair + (pair_tracks["e1"] if role == "a" else pair_tracks["r1t"]))
        if role == "a":
            tap(cell, right.cx, y_pair + pair_tracks["a"])
        else:
            tap(cell, right.cx, y_pair + pair_tracks["ng_drain"])
            cell.wire("metal2", right.cx, y_pair + pair_tracks["ng_drain"], right.cx, ng_y)
        pad = top_pads(inst)[0]
        tap(cell, pad.cx, pad.cy)
    y_guard = join_guards(cell, pairs, lines["vss"])
    stack(lines["vss"], y_guard)
    joins["vss"].append(y_guard)
    x_e1, x_r1t = firsts["a"][0].box.cx, firsts["b"][0].box.cx
    for x, y in ((x_e1, y_pair + 3.0), (x_r1t, y_pair + 5.0)):
        cell.via("via2", x, y)
        cell.wire("metal3", x, 0.0, x, y)

    # Capacitor from node a to vss over the cascode and mirror rows, clear of MN3's e3 line.
    # It is the kit's second MIM, between metal4 and metal5, so that metal3 under it is free
    # for a sheet on vdd: the mirror gates and the pg tracks below then couple to the supply
    # they follow and not to ground, which would hold pg back from vdd at frequency. The
    # bottom plates form one metal4 sheet on vss; the top plates are joined on metal5 above
    # the array and brought down to node a on metal3. Both sheets reach the channel's vdd
    # and vss lines above the spines.
    mim = units["mim"]
    probe = Instance(mim, 0, 0)
    plates = merge(probe.metal4)
    span = Rect(min(r.x1 for r in plates), min(r.y1 for r in plates), max(r.x2 for r in plates), max(r.y2 for r in plates))
    capacitor = cell.place(mim, 2.0 - span.x1, y_band + 33.5 - span.y1)
    plates = merge(capacitor.metal4)
    sheet = Rect(min(r.x1 for r in plates), min(r.y1 for r in plates), max(r.x2 for r in plates), max(r.y2 for r in plates))
    cell.paint("metal4", sheet.x1, sheet.y1, sheet.x2, sheet.y2)
    # the vdd sheet stops 3 um short of node a's line, over the right dummy column, so that
    # little of the supply couples into node a
    if x_a < sheet.x1 + 100.0:
        raise ValueError(f"bgr_ptat: node a's line at {x_a} would cut the vdd sheet {sheet}")
    cell.paint("metal3", sheet.x1, sheet.y1, min(sheet.x2, x_a - 3.0), sheet.y2)
    top_of_rows = max(max(joins[net]) for net in joins if joins[net])
    if sheet.y2 - 1.0 < top_of_rows + 1.0:
        raise ValueError("bgr_ptat: the sheets' straps would cross the channel's spines")
    y_strap = sheet.y2 - 1.0
    cell.wire("metal3", lines["vdd"], y_strap, sheet.x1, y_strap, 1.0)
    cell.wire("metal3", lines["vdd"], 0.0, lines["vdd"], y_strap)
    cell.wire("metal4", lines["vss"], y_strap, sheet.x1, y_strap, 1.0)
    cell.wire("metal3", lines["vss"], 0.0, lines["vss"], y_strap)
    cell.via("via3", lines["vss"], y_strap)
    tops = [r for r in merge(capacitor.metal5) if r.x2 - r.x1 > 20.0]
    y_bar = sheet.y2 + 3.0
    row_top = max(r.y2 for r in tops)
    for plate in tops:
        if plate.y2 > row_top - 1.0:
            cell.paint("metal5", plate.cx - 1.0, plate.y2 - 2.0, plate.cx + 1.0, y_bar + 0.8)
    cell.wire("metal5", min(r.cx for r in tops) - 1.0, y_bar, x_a, y_bar)
    cell.via("via4", x_a, y_bar)
    cell.paint("metal4", x_a - 0.8, y_bar - 0.8, x_a + 0.8, y_bar + 0.8)
    cell.via("via3", x_a, y_bar)
    cell.wire("metal3", x_a, 0.0, x_a, y_bar)
    cell.via("via2", x_a, y_band + cascode_tracks["a"])
    cell.via("via2", x_a, y_pair + pair_tracks["a"])

    # channel lines, the port lines run on to the bottom edge
    for net, x in lines.items():
        if joins[net]:
            spine(cell, x, joins[net])
    for net in ("pg", "pcas", "iptat", "vdd", "vss"):
        cell.wire("metal3", lines[net], 0.0, lines[net], min(joins[net]))

    # ports along the bottom edge, inner nets named for the probes
    ports = {"vdd": lines["vdd"], "vss": lines["vss"], "pg": lines["pg"], "pcas": lines["pcas"],
             "iptat": lines["iptat"], "a": x_a, "ag": x_ag, "e1": x_e1, "r1t": x_r1t, "e3": x_e3}
    for net, x in ports.items():
        cell.label(net, "metal3", x, 0.0)
    for net in inner:
        cell.label(net, "metal2", lines[net] + 0.5, joins[net][0], port=False)
    return cell


# Start-up (bgr_startup)

# rows bottom to top, each device as (name, unit, drain, gate, source)
STARTUP_ROWS = [
    [("mip", "inj", "pg", "s", "vss"), ("mib", "inj", "pcas", "s", "vss"), ("miq", "inj", "q", "s", "vss"),
     ("mic", "injc", "pgc", "sc", "vss"), ("msdp", "n4", "s", "s", "vss"), ("minvp", "n4", "sbp", "s", "vss"),
     ("mpdp", "pull", "s", "dp", "vss"), ("mdp", "n4p4", "dp", "dp", "vss"), ("mdc", "n6", "dc", "dc", "vss"),
     ("mpdc", "pull", "sc", "dc", "vss"), ("minvc", "n4", "sbc", "sc", "vss"), ("msdc", "n4", "sc", "sc", "vss")],
    [("mr", "p4l8", "r", "r", "vdd"), ("mblp", "p4l8", "s", "r", "vdd"), ("minpp", "p2l8", "sbp", "r", "vdd"),
     ("mhp1", "p16l8", "hp", "r", "vdd"), ("mhp2", "p4l1", "s", "sbp", "hp"), ("mblc", "p4l8", "sc", "r", "vdd"),
     ("minpc", "p2l8", "sbc", "r", "vdd"), ("mhc1", "p16l8", "hc", "r", "vdd"), ("mhc2", "p4l1", "sc", "sbc", "hc"),
     ("mq", "p4l4", "q", "q", "vdd"), ("mia", "p12p8l4", "a", "q", "vdd")],
    [("msp1", "sensep", "sp1", "pg", "vdd"), ("msp2", "sensep", "sp2", "pg", "sp1"),
     ("msp3", "cascp", "dp", "pcas", "sp2")],
    [("msc1", "sensec", "sc1", "pgc", "vdd"), ("msc2", "sensec", "sc2", "pgc", "sc1"),
     ("msc3a", "cascc", "dc", "pcas", "sc2"), ("msc3b", "cascc", "dc", "pcas", "sc2")],
]
STARTUP_PORTS = ["vdd", "vss", "pg", "pgc", "pcas", "a", "s"]
STARTUP_UNITS = 30


def draw_startup(lib):
    metal = dict(full_metal=1, viagb=100, viagt=0)
    units = {
        "inj": lib.device(NFET, w=0.664, l=4, nf=1, **metal),
        "injc": lib.device(NFET, w=2, l=4, nf=1, **metal),
        "n4": lib.device(NFET, w=4, l=4, nf=1, **metal),
        "n4p4": lib.device(NFET, w=4.4, l=4, nf=1, **metal),
        "n6": lib.device(NFET, w=6, l=4, nf=1, **metal),
        "pull": lib.device(NFET, w=16, l=4, nf=4, **metal),
        "p4l8": lib.device(PFET, w=4, l=8, nf=1, **metal),
        "p2l8": lib.device(PFET, w=2, l=8, nf=1, **metal),
        "p16l8": lib.device(PFET, w=16, l=8, nf=1, **metal),
        "p4l1": lib.device(PFET, w=4, l=1, nf=1, **metal),
        "p4l4": lib.device(PFET, w=4, l=4, nf=1, **metal),
        "p12p8l4": lib.device(PFET, w=12.8, l=4, nf=1, **metal),
        "sensep": lib.device(PFET, w=5, l=5, nf=1, **metal),
        "cascp": lib.device(PFET, w=40, l=4, nf=1, **metal),
        "sensec": lib.device(PFET, w=10.5, l=6, nf=1, **metal),
        "cascc": lib.device(PFET, w=50, l=4, nf=1, **metal),
        "res": lib.device(RES, w=1.41, l=200, nx=STARTUP_UNITS, m=1, guard=1, full_metal=1, vias=1),
    }
    return lambda: _draw_startup(units)


def _draw_startup(units):
    cell = Cell("bgr_startup")
    pitch, channel_gap = 1.0, 1.5
    y_label = -5.0
    bottom_tracks = {"r": -1.5, "vss": -2.5}

    # rows and their channels, every terminal rising on metal2 to its net's metal3 track
    y = 0.0
    rows, channels = [], []
    for plan in STARTUP_ROWS:
        placed = place_row(cell, [units[unit] for _, unit, _, _, _ in plan], 0.0, y)
        risers = []
        for (name, _, drain, gate, source), inst in zip(plan, placed):
            stripes = inst.stripes()
            for k, stripe in enumerate(stripes):
                y_tap = max(stripe.cy, stripe.y2 - 0.3)
                risers.append((source if k % 2 == 0 else drain, stripe.cx, y_tap))
            for pad in top_pads(inst):
                risers.append((gate, pad.cx, pad.cy))
        top = max(inst.box.y2 for inst in placed)
        nets = list(dict.fromkeys(net for net, _, _ in risers))
        tracks = {net: top + channel_gap + k * pitch for k, net in enumerate(nets)}
        rows.append(placed)
        channels.append((tracks, risers))
        y = top + channel_gap + len(nets) * pitch + channel_gap

    # resistor string right of the rows, both ends at its bottom
    right = max(inst.box.x2 for row in rows for inst in row)
    string = cell.place(units["res"], right + 5.0, 0.0)
    xs = sorted({round(r.x1, 3) for r in string.metal1 if r.x2 - r.x1 < 3.0 and r.y2 - r.y1 < 3.0})
    pads = {}
    for rect in string.metal1:
        key = round(rect.x1, 3)
        if key in xs and rect.x2 - rect.x1 < 3.0:
            pads.setdefault(xs.index(key), []).append(rect)
    ends = {k: sorted(group, key=lambda r: r.cy) for k, group in pads.items()}
    if len(ends) != STARTUP_UNITS:
        raise ValueError(f"bgr_startup: {len(ends)} resistor units read back")
    for k in range(STARTUP_UNITS - 1):
        side = -1 if k % 2 == 0 else 0
        here, there = ends[k][side], ends[k + 1][side]
        cell.paint("metal1", here.x1, here.y1, there.x2, there.y2)
    bottom_risers = [("r", ends[0][0].cx, ends[0][0].cy), ("vss", ends[STARTUP_UNITS - 1][0].cx, ends[STARTUP_UNITS - 1][0].cy)]
    channels.insert(0, (bottom_tracks, bottom_risers))

    # spines left of the rows for nets in more than one channel and for the ports
    seen = {}
    for index, (tracks, _) in enumerate(channels):
        for net in tracks:
            seen.setdefault(net, []).append(index)
    inner = [net for net in seen if len(seen[net]) > 1 and net not in STARTUP_PORTS]
    spines = {net: -1.5 - k * pitch for k, net in enumerate(inner)}
    x_ports = -1.5 - len(inner) * pitch - 1.0
    for k, net in enumerate(STARTUP_PORTS):
        spines[net] = x_ports - 2.0 * k

    # risers, tracks and spine joins
    joins = {net: [] for net in spines}
    names = {}
    for tracks, risers in channels:
        for net, y_track in tracks.items():
            xs_net = [x for n, x, _ in risers if n == net]
            if net in spines:
                xs_net.append(spines[net])
                joins[net].append(y_track)
                cell.via("via2", spines[net], y_track)
            cell.wire("metal3", min(xs_net), y_track, max(xs_net), y_track)
            names.setdefault(net, (min(xs_net) + 0.5, y_track))
        for net, x, y_tap in risers:
            tap(cell, x, y_tap)
            cell.wire("metal2", x, y_tap, x, tracks[net])
            cell.via("via2", x, tracks[net])
    for net, x in spines.items():
        ys = joins[net] + ([y_label] if net in STARTUP_PORTS else [])
        cell.wire("metal2", x, min(ys), x, max(ys))

    # body rings: NMOS row to vss, PMOS rows to vdd under one well
    for index, row in enumerate(rows):
        net = "vss" if index == 0 else "vdd"
        y_bar = join_guards(cell, row, spines[net])
        tap(cell, spines[net], y_bar)
    wells = [inst.box for row in rows[1:] for inst in row]
    cell.paint("nwell", min(b.x1 for b in wells) - 0.6, min(b.y1 for b in wells) - 0.6,
               max(b.x2 for b in wells) + 0.6, max(b.y2 for b in wells) + 0.6)

    # labels: ports at the bottom edge, inner nets named for the probes
    for net in STARTUP_PORTS:
        cell.label(net, "metal2", spines[net], y_label + 0.2)
    for net, (x, y_track) in names.items():
        if net not in STARTUP_PORTS:
            cell.label(net, "metal3", x, y_track, port=False)
    return cell


CELLS = {"bgr_vgs": draw_vgs, "bgr_pnp": draw_pnp, "bgr_res": draw_res, "bgr_bias": draw_bias, "bgr_ctat": draw_ctat,
         "bgr_exp": draw_exp, "bgr_trim": draw_trim, "bgr_ptat": draw_ptat,
         "bgr_startup": draw_startup, "bgr_ref": draw_top}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)

    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"layout: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    magic = Magic(out.parent / "layout")
    lib = Library(magic)

    # generate every device once, then draw each cell
    drawers = {name: CELLS[name](lib) for name in names}
    print(f"layout: generating {len(lib.devices)} device types")
    lib.generate()
    for name, drawer in drawers.items():
        cell = drawer()
        magic.run(name, cell.script(out), fresh=[name])
        print(f"layout: wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
