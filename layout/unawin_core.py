#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# unawin_core.py               two mirrored slices, ladder segment, guard ring
# ------------------------------------------------------------------------------------------------
"""Slice hi is the mirror image of slice lo about the core's centre line. Each latch is flipped
in y, so its AVDD rail faces the preamp's. Horizontal wires are met2 and vertical wires met3, and
the leaves are read for their port positions rather than assumed.
"""

import math
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import devices as dev  # noqa: E402
import bias  # noqa: E402
import preamp  # noqa: E402
from devices import LI, MET1, MET2, MET3, rect, snap, via  # noqa: E402

ROOT = HERE.parent
GDS_DIR = ROOT / "build" / "gds"
NAME = "unawin_core"

# ------------------------------------------------------------------------------------------------
# Ladder unit, four res_high_po w 5.73 l 3.13 in parallel, current along x
# ------------------------------------------------------------------------------------------------

UNIT_W     = 5.73          # widest the kit offers
UNIT_L     = 3.13
BODIES     = 4             # as in unawin_ladder
UNIT_H     = snap(BODIES * UNIT_W + (BODIES - 1) * dev.RES_SPACE)
UNIT_PITCH = snap(UNIT_L + 2 * dev.RES_HEAD + dev.RES_SPACE)
ROW        = ["dummylo", "joinlo", "lsba", "lsbb", "joinhi", "dummyhi"]

# ------------------------------------------------------------------------------------------------
# Floorplan, um from the lower left corner of the ring
# ------------------------------------------------------------------------------------------------

RING       = dev.TAP_H
CHANNEL    = 3.00          # ring to preamp, holds the three input risers
GAP        = 1.00          # preamp to preamp
SLICE_W    = preamp.WIDTH
WIDTH      = snap(2 * RING + 2 * CHANNEL + 2 * SLICE_W + GAP)
CENTRE     = snap(WIDTH / 2)
LO_X       = snap(RING + CHANNEL)
HI_X       = snap(WIDTH - RING - CHANNEL)      # outer edge of the mirrored preamp

LADDER_Y   = snap(RING + 0.80)                 # resistor body, bottom edge
ROW_Y      = snap(LADDER_Y + UNIT_H / 2)       # ladder wires, on the met1 joining the heads
TAP_Y      = snap(LADDER_Y + UNIT_H + 0.46)
VX_Y       = snap(TAP_Y + 0.80)
NBIAS_Y    = snap(TAP_Y + 1.60)
PREAMP_Y   = snap(TAP_Y + 2.50)
LATCH_GAP  = 1.20          # preamp ring to latch, keeps the latch n-well off the p-tap
TOP_ROOM   = 2.40          # latch to ring, holds the clock trunk

LINE       = 0.40          # met2 and met3 signal wires
PAD        = 0.49          # met3 landing of a via2
STRAP      = 1.50          # supply strap between preamp and latch rails

# risers in each side channel, outermost first
RISERS     = {"VX": RING + 0.60, "TAP": RING + 1.40, "NBIAS": RING + 2.20}


# ------------------------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------------------------

def hwire(cell, y, x0, x1, width=LINE):
    x0, x1 = sorted((x0, x1))
    return rect(cell, MET2, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, x, y0, y1, width=LINE):
    y0, y1 = sorted((y0, y1))
    return rect(cell, MET3, x - width / 2, y0, x + width / 2, y1)


def corner(cell, x, y):
    via(cell, x, y, "met2", "met3")


def labels(cell):
    return {text.text: (text.origin[0], text.origin[1]) for text in cell.labels}


def shape_at(cell, layer, point):
    """Bounding box of the largest shape on layer under point, in the cell's own coordinates."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer and polygon.contain(point):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    if not boxes:
        raise ValueError(f"nothing on {layer} at {point} in {cell.name}")
    return max(boxes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


class Placed:
    """A leaf placed with its lower left at (x, y), mirrored in x and/or y about its own box."""

    def __init__(self, core, leaf, x, y, width, height, flip_x=False, flip_y=False):
        self.leaf = leaf
        self.sx = -1 if flip_x else 1
        self.sy = -1 if flip_y else 1
        self.dx = x + (width if flip_x else 0)
        self.dy = y + (height if flip_y else 0)
        rotation = math.pi if flip_x else 0
        reflect = flip_x != flip_y
        core.add(gdstk.Reference(leaf, (self.dx, self.dy), rotation=rotation, x_reflection=reflect))
        self.ports = labels(leaf)

    def point(self, x, y):
        return snap(self.dx + self.sx * x), snap(self.dy + self.sy * y)

    def port(self, name):
        return self.point(*self.ports[name])

    def box(self, layer, name):
        x0, y0, x1, y1 = shape_at(self.leaf, layer, self.ports[name])
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


# ------------------------------------------------------------------------------------------------
# Ladder segment
# ------------------------------------------------------------------------------------------------

def parallel_unit(cell, x, metal):
    """BODIES bodies stacked from LADDER_Y, their heads joined in li and, with metal, in met1."""
    stack = [dev.res_high_po(cell, x, LADDER_Y + index * (UNIT_W + dev.RES_SPACE), UNIT_W, UNIT_L,
                             implants=False, metal=metal) for index in range(BODIES)]
    lower, upper = stack[0], stack[-1]

    def join(layer, a, b):
        return rect(cell, layer, a[0], a[1], a[2], b[3])

    heads = tuple(join(LI, a, b) for a, b in zip(lower.heads, upper.heads))
    pads = tuple(join(MET1, a, b) for a, b in zip(lower.pads, upper.pads))
    ends = tuple((end[0], ROW_Y) for end in lower.ends)
    body = (lower.body[0], lower.body[1], upper.body[2], upper.body[3])
    return dev.Resistor(body, ends, pads, heads)


def ladder(cell):
    """Six units in one row under shared implants; returns the met1 pad ends by unit name."""
    start = CENTRE - (len(ROW) * UNIT_PITCH - dev.RES_SPACE) / 2 + dev.RES_HEAD
    units = {}
    for index, name in enumerate(ROW):
        x = snap(start + index * UNIT_PITCH)
        units[name] = parallel_unit(cell, x, metal=not name.startswith("dummy"))
    first, last = units[ROW[0]].body, units[ROW[-1]].body
    dev.res_implants(cell, first[0], first[1], last[2], last[3])

    # dummy heads drop in li to the ring
    for name in ("dummylo", "dummyhi"):
        for head in units[name].heads:
            rect(cell, LI, head[0], RING - 0.10, head[2], head[1] + 0.10)

    # series straps between neighbouring heads
    for left, right in zip(ROW[1:-2], ROW[2:-1]):
        pad_a, pad_b = units[left].pads[1], units[right].pads[0]
        rect(cell, MET1, pad_a[2] - 0.10, pad_a[1], pad_b[0] + 0.10, pad_a[3])
    return units


def pad_vias(cell, x, y):
    """Three via1 cuts down a resistor pad, joined in met2."""
    for offset in (-0.5, 0.0, 0.5):
        via(cell, x, y + offset, "met1", "met2")
    rect(cell, MET2, x - 0.16, y - 0.66, x + 0.16, y + 0.66)


# ------------------------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------------------------

def latch_leaf(library):
    try:
        import latch
    except ImportError:
        return None
    return latch.draw(library)


def draw(library):
    core = library.new_cell(NAME)
    pre = preamp.draw(library)
    lat = latch_leaf(library)

    # ---- slices ---------------------------------------------------------------------------------
    slices = {
        "lo": Placed(core, pre, LO_X, PREAMP_Y, SLICE_W, preamp.HEIGHT),
        "hi": Placed(core, pre, HI_X - SLICE_W, PREAMP_Y, SLICE_W, preamp.HEIGHT, flip_x=True),
    }
    preamp_top = snap(PREAMP_Y + preamp.HEIGHT)
    top = preamp_top + LATCH_GAP
    latches = {}
    if lat is not None:
        ports = labels(lat)
        rail_vdd = shape_at(lat, MET2, ports["AVDD"])
        rail_vss = shape_at(lat, MET2, ports["AVSS"])
        latch_w = snap(rail_vdd[2] - rail_vdd[0])
        latch_h = snap(rail_vdd[3] - rail_vss[1])
        latch_y = snap(preamp_top + LATCH_GAP)
        latch_x = latch_offset(slices["lo"], ports, latch_w)
        latches = {
            "lo": Placed(core, lat, latch_x, latch_y, latch_w, latch_h, flip_y=True),
            "hi": Placed(core, lat, WIDTH - latch_x - latch_w, latch_y, latch_w, latch_h,
                         flip_x=True, flip_y=True),
        }
        top = latch_y + latch_h
    height = snap(top + TOP_ROOM + RING)

    # ---- guard ring -----------------------------------------------------------------------------
    dev.ring(core, "p", 0, 0, WIDTH, height)

    # ---- ladder ---------------------------------------------------------------------------------
    units = ladder(core)

    ladlo = units["joinlo"].ends[0]
    pad_vias(core, *ladlo)
    hwire(core, ROW_Y, 0, ladlo[0])
    ladhi = units["joinhi"].ends[1]
    pad_vias(core, *ladhi)
    hwire(core, ROW_Y, ladhi[0], WIDTH)

    # TAPLO out to the left edge, TAPHI to the right
    for left, right, edge in (("joinlo", "lsba", 0), ("lsbb", "joinhi", WIDTH)):
        x = snap((units[left].pads[1][2] + units[right].pads[0][0]) / 2)
        pad_vias(core, x, ROW_Y)
        rect(core, MET2, x - 0.2, ROW_Y, x + 0.2, TAP_Y)
        hwire(core, TAP_Y, edge, x + (0.2 if edge == 0 else -0.2))

    # ---- input trunks and channel risers --------------------------------------------------------
    hwire(core, VX_Y, 0, WIDTH - RISERS["VX"] + 0.2)
    hwire(core, NBIAS_Y, 0, WIDTH - RISERS["NBIAS"] + 0.2)

    def riser(side, name):
        return RISERS[name] if side == "lo" else snap(WIDTH - RISERS[name])

    def line_width(placed, port):
        box = shape_at(pre, MET2, placed.ports[port])
        return snap(box[3] - box[1])

    for side, placed in slices.items():
        for port, name, trunk in (("INP", "VX", VX_Y), ("NBIAS", "NBIAS", NBIAS_Y)):
            x = riser(side, name)
            px, py = placed.port(port)
            corner(core, x, trunk)
            vwire(core, x, trunk, py)
            corner(core, x, py)
            hwire(core, py, x, px, line_width(placed, port))

    # each tap rises in its own channel to its preamp's INN
    for side, placed in slices.items():
        x = riser(side, "TAP")
        px, py = placed.port("INN")
        corner(core, x, TAP_Y)
        vwire(core, x, TAP_Y, py)
        hwire(core, py, x, px, line_width(placed, "INN"))

    # tap risers onto the INN lines
    corner(core, riser("lo", "TAP"), slices["lo"].port("INN")[1])
    corner(core, riser("hi", "TAP"), slices["hi"].port("INN")[1])

    # ---- supplies -------------------------------------------------------------------------------
    # preamp rails run out to both edges, and the AVSS rail drops onto the ring there
    for name in ("AVSS", "AVDD"):
        rail = slices["lo"].box(MET2, name)
        rect(core, MET2, 0, rail[1], WIDTH, rail[3])
    for x in (RING / 2, WIDTH - RING / 2):
        via(core, x, slices["lo"].port("AVSS")[1], "met1", "met2")

    # preamp rings to the core ring and to each other
    for y in (PREAMP_Y + 6.0, PREAMP_Y + 18.0, PREAMP_Y + 32.0):
        rect(core, MET1, RING - 0.10, y - 0.25, LO_X + 0.30, y + 0.25)
        rect(core, MET1, LO_X + SLICE_W - 0.30, y - 0.25, HI_X - SLICE_W + 0.30, y + 0.25)
        rect(core, MET1, HI_X - 0.30, y - 0.25, WIDTH - RING + 0.10, y + 0.25)

    # ---- ports ----------------------------------------------------------------------------------
    edge = 0.20
    dev.label(core, MET2, "LADLO", edge, ROW_Y)
    dev.label(core, MET2, "LADHI", WIDTH - edge, ROW_Y)
    dev.label(core, MET2, "TAPLO", edge, TAP_Y)
    dev.label(core, MET2, "TAPHI", WIDTH - edge, TAP_Y)
    dev.label(core, MET2, "VX", edge, VX_Y)
    dev.label(core, MET2, "NBIAS", edge, NBIAS_Y)
    dev.label(core, MET2, "AVSS", edge, slices["lo"].port("AVSS")[1])
    dev.label(core, MET2, "AVDD", edge, slices["lo"].port("AVDD")[1])

    if latches:
        wire_latches(core, slices, latches, height)
    return core


def latch_offset(placed, ports, latch_w):
    """Left edge of latch lo that centres its input stubs over the preamp's output lines."""
    span = output_span(placed)
    middle = (ports["INP"][0] + ports["INN"][0]) / 2
    x = (span[0] + span[1]) / 2 - middle
    return snap(min(max(x, LO_X), LO_X + SLICE_W - latch_w))


def output_span(placed):
    outp, outn = placed.box(MET2, "OUTP"), placed.box(MET2, "OUTN")
    return max(outp[0], outn[0]) + 0.3, min(outp[2], outn[2]) - 0.3


def wire_latches(core, slices, latches, height):
    clock_y = snap(height - RING - TOP_ROOM / 2)

    for side in ("lo", "hi"):
        pre, lat = slices[side], latches[side]

        # Each output lands on its preamp line and jogs inward to its latch input. The shorter
        # route takes a longer jog, so that both wires have the same length.
        span = output_span(pre)
        runs = {}
        for out, inp in (("OUTP", "INP"), ("OUTN", "INN")):
            x, top = lat.port(inp)
            reach = max(span[0] - x, x - span[1], 0)
            runs[out] = (x, pre.port(out)[1], top, reach)
        length = {out: reach + top - foot for out, (x, foot, top, reach) in runs.items()}
        middle = sum(run[0] for run in runs.values()) / 2
        feet = []
        for out, (x, foot, top, reach) in runs.items():
            jog = reach + max(length.values()) - length[out]
            start = snap(x + jog if x < middle else x - jog)
            if not span[0] - 1e-6 <= start <= span[1] + 1e-6:
                raise ValueError(f"{side} {out} lands at {start}, off the preamp line {span}")
            corner(core, start, foot)
            feet.append(rect(core, MET3, min(start, x) - PAD / 2, foot - PAD / 2,
                             max(start, x) + PAD / 2, foot + PAD / 2))
            vwire(core, x, foot, top)
            corner(core, x, top)
        if feet[0][2] + 0.3 > feet[1][0] and feet[1][2] + 0.3 > feet[0][0]:
            raise ValueError(f"{side} output jogs overlap: {feet}")

        # Latch AVDD joins the preamp rail in straps under 3 um wide, which keeps the joined
        # rails from counting as wide met2 against the latch input stubs.
        vdd, below = lat.box(MET2, "AVDD"), pre.box(MET2, "AVDD")
        x0, x1 = max(vdd[0], below[0]), min(vdd[2], below[2])
        for x in dev.cut_row(x0, x1, STRAP, 3.0, 0.5):
            rect(core, MET2, x - STRAP / 2, below[1], x + STRAP / 2, vdd[3])

        # latch AVSS out to the ring
        vss = lat.box(MET2, "AVSS")
        if side == "lo":
            rect(core, MET2, 0, vss[1], vss[2], vss[3])
            via(core, RING / 2, (vss[1] + vss[3]) / 2, "met1", "met2")
        else:
            rect(core, MET2, vss[0], vss[1], WIDTH, vss[3])
            via(core, WIDTH - RING / 2, (vss[1] + vss[3]) / 2, "met1", "met2")

        # outputs straight up to the top edge. The lower one rises from the far end of its line
        # so that it passes clear of the other's via.
        ends = {port: lat.port(port) for port in ("Q", "QB")}
        lower, upper = sorted(ends, key=lambda port: ends[port][1])
        line = lat.box(MET2, lower)
        x, y = ends[lower]
        far = line[0] + 0.3 if x - line[0] > line[2] - x else line[2] - 0.3
        ends[lower] = (snap(far), y)
        if abs(ends[lower][0] - ends[upper][0]) < PAD + 0.3:
            raise ValueError(f"{side} Q and QB risers collide at {ends}")
        for port, (x, y) in ends.items():
            corner(core, x, y)
            vwire(core, x, y, height)
            dev.label(core, MET3, port + side.upper(), x, height - 0.2)

        # clock up to its trunk
        x, y = lat.port("CLK")
        corner(core, x, y)
        vwire(core, x, y, clock_y)
        corner(core, x, clock_y)

    hwire(core, clock_y, 0, latches["hi"].port("CLK")[0] + 0.2)
    dev.label(core, MET2, "CLK", 0.2, clock_y)


# ------------------------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------------------------

def main():
    core = draw(dev.new_library())
    for leaf in core.dependencies(False):
        dev.write_gds(leaf, GDS_DIR)
    dev.write_gds(core, GDS_DIR)

    # the bias is drawn alone, so the converter's benches can run it extracted
    dev.write_gds(bias.draw(dev.new_library()), GDS_DIR)
    return 0


if __name__ == "__main__":
    sys.exit(main())
