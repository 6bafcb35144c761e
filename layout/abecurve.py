#!/usr/bin/env python3
"""Abecurve layout"""

import argparse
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
MIM = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# contact and wire sizes that clear Magic's sky130A rules
VIA = {"mcon": 0.23, "via1": 0.32, "via2": 0.4, "via3": 0.4}
WIRE = {"locali": 0.17, "metal1": 0.32, "metal2": 0.32, "metal3": 0.4, "metal4": 0.4}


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


CELLS = {"bgr_vgs": draw_vgs, "bgr_pnp": draw_pnp}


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
