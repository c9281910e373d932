#!/usr/bin/env python3
"""Draw ldo_core as one common-centroid array and write build/gds/ldo_core.gds."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds"
MATCHING = ("pair_offset_um", "divider_offset_um", "core_offset_um")
GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# PAIR
# Row A is vref, B vfb, D a dummy tied to tail. Both rows are ABBA, the second
# shifted by one, so the two sides share their centroid in x and in y.
ROWS = ("DABBAABBAABBAABBAD", "DBAABBAABBAABBAABD")
PITCH = 6.0        # 5.58 um of diffusion and 0.42 um of space
ROW_Y = 6.4        # room for the shared vfb gate bus between the rows
SOURCE_X = 2.645   # centre of the generator's source and drain strips
GATE_Y = 5.32      # centre of the generator's poly contact strips
GATE_HALF = 2.48
BUS_Y = {"tail": 3.0, "dref": 0.0, "dfb": -3.0}   # metal2, from the row centre outwards
VREF_Y = 12.8
PAIR_RING = (54.4, 12.3)   # inner corner of the n-tap ring
PAIR_COLUMN = {"tail": 57.0, "dref": 58.5, "dfb": 60.0}
VREF_COLUMN = -57.0

# DIVIDER
# Each group runs outwards from the pair: dummy, U, L, L, U, dummy. Every unit
# takes its current in at the left head and out at the right one.
STRIP_Y = 15.5
STRIP_PITCH = 1.89   # the generator's own pitch for parallel strips
HEAD_X = 64.5
TOP = ("dummy", "xupper2", "xlower3", "xlower4", "xupper1", "dummy")
BOTTOM = ("dummy", "xupper3", "xlower1", "xlower2", "xupper4", "dummy")
STRING = {
    "xupper1": ("vsense", "upper1"), "xupper2": ("upper1", "upper2"),
    "xupper3": ("upper2", "upper3"), "xupper4": ("upper3", "vfb"),
    "xlower1": ("vfb", "lower1"), "xlower2": ("lower1", "lower2"),
    "xlower3": ("lower2", "lower3"), "xlower4": ("lower3", "vss"),
}
LEFT_COLUMN = {"vsense": -68.0, "upper1": -69.0, "lower3": -70.0, "upper2": -71.0,
               "lower2": -72.0, "upper3": -73.0, "vfb": -74.0, "lower1": -75.0}
RIGHT_COLUMN = {"upper1": 68.0, "upper2": 69.0, "lower3": 70.0, "upper3": 71.0,
                "vfb": 72.0, "lower1": 73.0, "lower2": 74.0}
TRACK_Y = {"upper1": 27.0, "upper2": 28.2, "lower3": 29.4, "vsense": 30.6,
           "upper3": -27.0, "lower1": -28.2, "lower2": -29.4, "vfb": -30.6}
SUBSTRATE_RING = (76.5, 32.0)

# CFF
CFF_X = 92.5


def snap(value):
    return round(value / GRID) * GRID


def centroid(boxes):
    """Area-weighted centre of boxes given as (x1, y1, x2, y2)."""
    area = sx = sy = 0.0
    for x1, y1, x2, y2 in boxes:
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty box {(x1, y1, x2, y2)}")
        weight = (x2 - x1) * (y2 - y1)
        area += weight
        sx += weight * (x1 + x2) / 2
        sy += weight * (y1 + y2) / 2
    if area == 0:
        raise ValueError("no boxes")
    return sx / area, sy / area


def offset(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return math.hypot(x1 - x2, y1 - y2)


def read_matching(text):
    """The matching figures printed by this script, as a dict; raises on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in MATCHING:
            found[name.strip()] = float(value)
    missing = [name for name in MATCHING if name not in found]
    if missing:
        raise ValueError("no figure for " + ", ".join(missing))
    if not all(math.isfinite(value) for value in found.values()):
        raise ValueError(f"a figure is not finite: {found}")
    return found


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ldo_core")
        self.bodies = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

    def device(self, name, path, body):
        source = db.Layout()
        source.read(str(path))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        merged = db.Region(cell.begin_shapes_rec(self.layout.layer(*body[0])))
        for layer in body[1:]:
            merged &= db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        self.bodies[name] = merged.bbox()
        return cell

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        body = trans * self.bodies[cell.name].to_dtype(self.layout.dbu)
        return body.left, body.bottom, body.right, body.top

    def via(self, cut, size, x, y, count=1, along="y"):
        pitch = size + 0.2
        for index in range(count):
            shift = (index - (count - 1) / 2) * pitch
            cx, cy = (x, y + shift) if along == "y" else (x + shift, y)
            self.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def frame(self, layer, x1, y1, x2, y2, width):
        outer = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        inner = outer.enlarged(-width, -width)
        frame = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))
        self.top.shapes(self.layout.layer(*layer)).insert(frame)

    def ring(self, x, y, layers, implant):
        """A tap ring 0.5 um wide around the box from (-x, -y) to (x, y), contacted along its middle."""
        for layer in (TAP, *layers):
            self.frame(layer, -x - 0.5, -y - 0.5, x + 0.5, y + 0.5, 0.5)
        self.frame(implant, -x - 0.625, -y - 0.625, x + 0.625, y + 0.625, 0.75)
        for cut in [LICON] + ([MCON] if MET1 in layers else []):
            for step in range(int(2 * x / 0.5) + 2):
                for cy in (y + 0.25, -y - 0.25):
                    self.via(cut, 0.17, -x - 0.25 + step * 0.5, cy)
            for step in range(int(2 * y / 0.5) - 1):
                for cx in (-x - 0.25, x + 0.25):
                    self.via(cut, 0.17, cx, -y + 0.5 + step * 0.5)


def make_devices(folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if "PDK_ROOT" not in os.environ or not rcfile.is_file():
        raise SystemExit(f"error: no magicrc at {rcfile}; PDK_ROOT must point at the folder that holds sky130A")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "devices.tcl")],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    names = ("ldo_core_pfet", "ldo_core_res", "ldo_core_cff")
    missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
    if run.returncode or missing:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise SystemExit(f"error: Magic did not write {', '.join(missing) or 'the devices'}")
    return {name: folder / f"{name}.gds" for name in names}


def draw_pair(core, pfet):
    fingers = {"A": [], "B": [], "D": []}
    gates = {"A": [], "B": []}
    for row, pattern in enumerate(ROWS):
        side = 1 if row == 0 else -1
        centre = side * ROW_Y
        bus = {net: centre + side * y for net, y in BUS_Y.items()}
        first = -(len(pattern) - 1) / 2 * PITCH

        for index, kind in enumerate(pattern):
            x = first + index * PITCH
            fingers[kind].append(core.place(pfet, x, centre))
            drain = {"A": "dref", "B": "dfb", "D": "tail"}[kind]

            # drain left, source right, every finger alike
            for strip_x, net in ((x - SOURCE_X, drain), (x + SOURCE_X, "tail")):
                core.box(MET1, strip_x - 0.16, bus[net] - 0.34, strip_x + 0.16, bus[net] + 0.34)
                core.via(VIA1, 0.15, strip_x, bus[net], count=2)

            outer, inner = centre + side * GATE_Y, centre - side * GATE_Y
            if kind == "A":
                core.box(MET1, x - GATE_HALF, outer, x + GATE_HALF, side * VREF_Y)
                gates["A"].append(x)
            elif kind == "B":
                core.box(MET1, x - GATE_HALF, inner, x + GATE_HALF, 0)
                gates["B"].append(x)
            else:
                # dummy gate to its own source, on the outer contact
                core.box(MET1, x + 2.3, outer - side * 0.42, x + 2.76, outer + side * 0.115)

        # BUSES
        for net, y in bus.items():
            core.box(MET2, first - SOURCE_X - 0.35, y - 0.4, PAIR_COLUMN[net] + 0.5, y + 0.4)
            core.via(VIA2, 0.2, PAIR_COLUMN[net], y, count=2, along="x")
        core.box(PSDM, first - 2.915, centre - 5.125, -first + 2.915, centre + 5.125)

        # tail to the n-tap ring
        ring_x = PAIR_RING[0] + 0.25
        core.box(MET1, ring_x - 0.25, bus["tail"] - 0.4, ring_x + 0.25, bus["tail"] + 0.4)
        core.via(MCON, 0.17, ring_x, bus["tail"], count=2)
        core.via(VIA1, 0.15, ring_x, bus["tail"], count=2)

    # GATE BUSES
    left = VREF_COLUMN - 0.25
    for side in (1, -1):
        core.box(MET1, left, side * VREF_Y - 0.3, max(gates["A"]) + GATE_HALF, side * VREF_Y + 0.3)
        core.via(VIA1, 0.15, VREF_COLUMN, side * VREF_Y)
    core.box(MET2, VREF_COLUMN - 0.25, -VREF_Y - 0.4, VREF_COLUMN + 0.25, VREF_Y + 0.4)
    core.box(MET1, LEFT_COLUMN["vfb"] - 0.25, -0.3, max(gates["B"]) + GATE_HALF, 0.3)
    core.via(VIA1, 0.15, LEFT_COLUMN["vfb"], 0)

    for net, x in PAIR_COLUMN.items():
        core.box(MET3, x - 0.5, -ROW_Y - 3.4, x + 0.5, ROW_Y + 3.4)
        core.label(MET3, net, x, 0)
    core.label(MET2, "vref", VREF_COLUMN, 0)
    core.label(MET1, "vfb", -56.0, 0)

    # WELL
    ring_x, ring_y = PAIR_RING
    core.ring(ring_x, ring_y, [LI], NSDM)
    core.box(NWELL, -ring_x - 0.7, -ring_y - 0.7, ring_x + 0.7, ring_y + 0.7)
    return fingers


def draw_divider(core, res):
    units = {"upper": [], "lower": [], "dummy": []}
    reach = {}   # y of every head on each net, for the columns
    for side, group in ((1, TOP), (-1, BOTTOM)):
        ys = [side * (STRIP_Y + k * STRIP_PITCH) for k in range(len(group))]
        for name, y in zip(group, ys):
            leg = "dummy" if name == "dummy" else name[1:-1]
            units[leg].append(core.place(res, 0, y, rotation=90))
            ends = ("vss", "vss") if name == "dummy" else STRING[name]
            for end, net in zip((-1, 1), ends):
                column = (LEFT_COLUMN if end < 0 else RIGHT_COLUMN).get(net)
                stop = end * (SUBSTRATE_RING[0] + 0.25) if net == "vss" else column + end * 0.25
                core.box(MET1, end * HEAD_X, y - 0.25, stop, y + 0.25)
                if net != "vss":
                    core.via(VIA1, 0.15, column, y)
                    reach.setdefault((end, net), []).append(y)
        low, high = min(ys), max(ys)
        core.box(RPM, -66.78, low - 0.905, 66.78, high + 0.905)
        core.box(PSDM, -66.69, low - 0.815, 66.69, high + 0.815)

    # COLUMNS AND TRACKS
    reach[(-1, "vfb")].append(0.0)
    for (end, net), ys in reach.items():
        x = (LEFT_COLUMN if end < 0 else RIGHT_COLUMN)[net]
        track = TRACK_Y[net]
        core.box(MET2, x - 0.2, min(*ys, track) - 0.25, x + 0.2, max(*ys, track) + 0.25)
        core.via(VIA2, 0.2, x, track)
    for net, y in TRACK_Y.items():
        right = CFF_X + 0.5 if net in ("vsense", "vfb") else RIGHT_COLUMN[net] + 0.25
        core.box(MET3, LEFT_COLUMN[net] - 0.25, y - 0.25, right, y + 0.25)
    core.label(MET3, "vsense", 0, TRACK_Y["vsense"])

    ring_x, ring_y = SUBSTRATE_RING
    core.ring(ring_x, ring_y, [LI, MET1], PSDM)
    core.label(MET1, "vss", -ring_x - 0.25, 0)
    return units


def draw_cff(core, cff):
    core.place(cff, CFF_X, 0)
    top = TRACK_Y["vsense"]
    core.via(VIA3, 0.2, CFF_X, top, count=2, along="x")
    core.box(MET4, CFF_X - 0.5, 11.0, CFF_X + 0.5, top + 0.4)
    core.box(MET3, CFF_X - 0.5, TRACK_Y["vfb"] - 0.25, CFF_X + 0.5, -12.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for ldo_core.gds")
    folder = parser.parse_args(argv).out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Each run has its own device folder and replaces the GDS in one step, so runs
    # started side by side by other checks never read each other's half-written files.
    core = Core()
    with tempfile.TemporaryDirectory(dir=folder, prefix="devices.") as scratch:
        devices = make_devices(Path(scratch))
        pfet = core.device("ldo_core_pfet", devices["ldo_core_pfet"], [POLY, DIFF])
        res = core.device("ldo_core_res", devices["ldo_core_res"], [POLY_RES])
        cff = core.device("ldo_core_cff", devices["ldo_core_cff"], [CAPM])

    fingers = draw_pair(core, pfet)
    units = draw_divider(core, res)
    draw_cff(core, cff)

    path = folder / "ldo_core.gds"
    partial = folder / f"ldo_core.{os.getpid()}.gds"
    core.layout.write(str(partial))
    os.replace(partial, path)
    size = core.top.dbbox()
    pair, divider = fingers["A"] + fingers["B"], units["upper"] + units["lower"]
    print(f"pair_offset_um = {offset(fingers['A'], fingers['B']):.4f}")
    print(f"divider_offset_um = {offset(units['upper'], units['lower']):.4f}")
    print(f"core_offset_um = {offset(pair, divider):.4f}")
    print(f"width_um = {size.width():.3f}")
    print(f"height_um = {size.height():.3f}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
