# ------------------------------------------------------------------------------------------------
# test_layout_resistors.py     drawn res_high_po bodies and heads against the schematics
# ------------------------------------------------------------------------------------------------
"""Stands in for the resistor body comparison that signoff's LVS leaves out."""

import collections
import math
import pathlib
import tomllib
from dataclasses import dataclass
from functools import lru_cache

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS_DIR = ROOT / "build" / "gds"
ANALOG = ROOT / "analog"
CONFIG = ROOT / "signoff" / "unawin_core.toml"

POLYRES = (66, 13)
POLY = (66, 20)
LICON = (66, 44)

MODEL = "sky130_fd_pr__res_high_po"
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
SLOT_ACROSS, SLOT_ALONG = 0.19, 2.00
SLOT_PITCH = 0.71
TOLERANCE = 1e-3


# ------------------------------------------------------------------------------------------------
# Drawn bodies
# ------------------------------------------------------------------------------------------------

@dataclass
class Body:
    w: float
    l: float
    box: tuple
    slots: tuple          # 0.19 x 2.0 slots in each head
    other_cuts: tuple     # any other licon in each head

    def key(self):
        return (self.w, self.l)


def pcell_slots(w):
    return max(1, math.floor((w + 0.1) / SLOT_PITCH + 1e-9))


def boxes(polygons):
    return [tuple(value for corner in polygon.bounding_box() for value in corner)
            for polygon in polygons]


def inside(inner, outer):
    return (inner[0] >= outer[0] - TOLERANCE and inner[1] >= outer[1] - TOLERANCE
            and inner[2] <= outer[2] + TOLERANCE and inner[3] <= outer[3] + TOLERANCE)


def measure(cell):
    """Every res_high_po body of the flattened cell, with the slots counted in each head."""
    flat = cell.copy(cell.name + "_flat").flatten()
    layers = collections.defaultdict(list)
    for polygon in flat.polygons:
        layers[(polygon.layer, polygon.datatype)].append(polygon)
    poly = gdstk.boolean(layers[POLY], [], "or")
    markers = gdstk.boolean(layers[POLYRES], [], "or")
    cuts = boxes(layers[LICON])

    bodies = []
    for marker in markers:
        x0, y0, x1, y1 = boxes([marker])[0]
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        under = [shape for shape in poly if shape.contain(centre)]
        if not under:
            raise ValueError(f"res_high_po marker at ({x0:.3f}, {y0:.3f}) has no poly under it")
        px0, py0, px1, py1 = boxes(under)[0]
        if px0 < x0 - TOLERANCE and px1 > x1 + TOLERANCE:
            w, l = y1 - y0, x1 - x0
            heads = [(px0, py0, x0, py1), (x1, py0, px1, py1)]
            along = 0
        else:
            w, l = x1 - x0, y1 - y0
            heads = [(px0, py0, px1, y0), (px0, y1, px1, py1)]
            along = 1
        slots, others = [], []
        for head in heads:
            found = [cut for cut in cuts if inside(cut, head)]
            good = [cut for cut in found if is_slot(cut, along)]
            slots.append(len(good))
            others.append(len(found) - len(good))
        bodies.append(Body(round(w, 3), round(l, 3), (x0, y0, x1, y1), tuple(slots), tuple(others)))
    return bodies


def is_slot(cut, along):
    sizes = (cut[2] - cut[0], cut[3] - cut[1])
    return (abs(sizes[along] - SLOT_ALONG) < TOLERANCE
            and abs(sizes[1 - along] - SLOT_ACROSS) < TOLERANCE)


def problems(bodies):
    found = []
    for body in bodies:
        where = f"body at ({body.box[0]:.3f}, {body.box[1]:.3f}) w {body.w} l {body.l}"
        if not any(abs(body.w - width) < TOLERANCE for width in KIT_WIDTHS):
            found.append(f"{where}: width not in the kit's {KIT_WIDTHS}")
        for side, slots, others in zip(("first", "second"), body.slots, body.other_cuts):
            if slots != pcell_slots(body.w):
                found.append(f"{where}: {side} head has {slots} slots, the PCell row is "
                             f"{pcell_slots(body.w)}")
            if others:
                found.append(f"{where}: {side} head has {others} licon that are not "
                             f"{SLOT_ACROSS} x {SLOT_ALONG} slots")
    return found


# ------------------------------------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------------------------------------

def read_lines(path):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(path):
    """Instance lines of every subcircuit in a file and in its .include files, by name."""
    subckts, current = {}, None
    for line in read_lines(path):
        words = line.split()
        key = words[0].lower()
        if key in (".include", ".inc"):
            subckts.update(read_subckts(path.parent / words[1].strip("\"'")))
        elif key == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            subckts[current].append(words[1:])
    return subckts


def schematic_resistors(subckts, name, multiplier=1):
    """(w, l) of every res_high_po under subcircuit name, flattened through its instances."""
    found = collections.Counter()
    for words in subckts[name.lower()]:
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1].lower()
        count = multiplier * int(float(params.get("m", 1)))
        if model == MODEL:
            found[(round(float(params["w"]), 3), round(float(params["l"]), 3))] += count
        elif model in subckts:
            found.update(schematic_resistors(subckts, model, count))
    return found


def compare(drawn, schematic):
    found = []
    for key in sorted(set(drawn) | set(schematic)):
        if drawn[key] != schematic[key]:
            found.append(f"w {key[0]} l {key[1]}: {drawn[key]} drawn, {schematic[key]} in the "
                         f"schematic")
    return found


# ------------------------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------------------------

def config_cells():
    config = tomllib.loads(CONFIG.read_text())
    return config["library"]["cells"] + [cell["name"] for cell in config.get("cell", [])]


def built_cells():
    built = sorted(path.stem for path in GDS_DIR.glob("*.gds")) if GDS_DIR.is_dir() else []
    return sorted(set(config_cells()) | set(built))


@lru_cache(maxsize=None)
def load(name):
    path = GDS_DIR / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make layout")
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1, f"{path} has top cells {[cell.name for cell in tops]}"
    schematic = ANALOG / f"{tops[0].name}.spice"
    if not schematic.is_file():
        pytest.fail(f"{path}: cell {tops[0].name} has no schematic {schematic}")
    return measure(tops[0]), schematic_resistors(read_subckts(schematic), tops[0].name)


def test_gds_folder_exists():
    assert GDS_DIR.is_dir(), f"{GDS_DIR} is missing; run make layout"


@pytest.mark.parametrize("name", built_cells())
def test_bodies_are_kit_devices(name):
    bodies, _ = load(name)
    for width in sorted({body.w for body in bodies}):
        drawn = sorted({slots for body in bodies if body.w == width for slots in body.slots})
        print(f"{name}: w {width}, {drawn} slots a head drawn, generator row {pcell_slots(width)}")
    found = problems(bodies)
    assert not found, "\n".join(found)


@pytest.mark.parametrize("name", built_cells())
def test_bodies_match_schematic(name):
    bodies, schematic = load(name)
    found = compare(collections.Counter(body.key() for body in bodies), schematic)
    assert not found, "\n".join(found)


# ------------------------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------------------------

def unit(cell, x, y, w, l, slots=None, vertical=False):
    """res_high_po body with 2.1 um heads and a row of slots in each, drawn along x or y."""
    slots = pcell_slots(w) if slots is None else slots

    def box(layer, along0, across0, along1, across1):
        if vertical:
            corners = ((x + across0, y + along0), (x + across1, y + along1))
        else:
            corners = ((x + along0, y + across0), (x + along1, y + across1))
        cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))

    box(POLYRES, 0, 0, l, w)
    box(POLY, -2.1, 0, l + 2.1, w)
    for index in range(slots):
        across = w / 2 + (index - (slots - 1) / 2) * SLOT_PITCH
        for start in (-2.02, l + 0.02):
            box(LICON, start, across - 0.095, start + 2.0, across + 0.095)


def measured(build):
    cell = gdstk.Cell("case")
    build(cell)
    return measure(cell)


def test_good_unit_passes():
    bodies = measured(lambda cell: unit(cell, 0, 0, 0.69, 13.43))
    assert [(body.w, body.l, body.slots) for body in bodies] == [(0.69, 13.43, (1, 1))]
    assert problems(bodies) == []


def test_vertical_wide_unit_passes():
    bodies = measured(lambda cell: unit(cell, 0, 0, 5.73, 3.13, vertical=True))
    assert [(body.w, body.l, body.slots) for body in bodies] == [(5.73, 3.13, (8, 8))]
    assert problems(bodies) == []


def test_single_slot_head_fails():
    bodies = measured(lambda cell: unit(cell, 0, 0, 5.73, 3.13, slots=1))
    assert any("1 slots, the PCell row is 8" in problem for problem in problems(bodies))


def test_square_cut_in_head_fails():
    def build(cell):
        unit(cell, 0, 0, 0.69, 13.43)
        cell.add(gdstk.rectangle((-1.0, 0.26), (-0.83, 0.43), layer=LICON[0], datatype=LICON[1]))

    assert any("not 0.19 x 2.0 slots" in problem for problem in problems(measured(build)))


def test_marker_without_poly_fails():
    def build(cell):
        unit(cell, 0, 0, 0.69, 13.43)
        cell.add(gdstk.rectangle((0, 5), (3.13, 10.73), layer=POLYRES[0], datatype=POLYRES[1]))

    with pytest.raises(ValueError, match="no poly under it"):
        measured(build)


def test_width_not_in_kit_fails():
    bodies = measured(lambda cell: unit(cell, 0, 0, 11.46, 3.13))
    assert any("width not in the kit" in problem for problem in problems(bodies))


def test_schematic_flattens_includes_and_instances(tmp_path):
    (tmp_path / "leaf.spice").write_text(
        ".subckt leaf A B AVSS\n"
        "XRa A mid AVSS sky130_fd_pr__res_high_po w=0.69\n+ l=13.43\n"
        "XRb mid B AVSS sky130_fd_pr__res_high_po w=0.69 l=13.43 $ upper half\n"
        ".ends leaf\n")
    (tmp_path / "top.spice").write_text(
        "* top\n.include leaf.spice\n.subckt top A B AVSS\n"
        "X1 A B AVSS leaf\nX2 A B AVSS leaf\n"
        "XRw A B AVSS sky130_fd_pr__res_high_po w=5.73 l=3.13\n.ends top\n")
    found = schematic_resistors(read_subckts(tmp_path / "top.spice"), "top")
    assert found == {(0.69, 13.43): 4, (5.73, 3.13): 1}


def test_split_unit_fails_against_schematic():
    def build(cell):
        unit(cell, 0, 0, 0.69, 6.715)
        unit(cell, 11.4, 0, 0.69, 6.715)

    drawn = collections.Counter(body.key() for body in measured(build))
    mismatch = compare(drawn, collections.Counter({(0.69, 13.43): 1}))
    assert mismatch == ["w 0.69 l 6.715: 2 drawn, 0 in the schematic",
                        "w 0.69 l 13.43: 0 drawn, 1 in the schematic"]


def test_parallel_pair_drawn_as_one_fails_against_schematic():
    drawn = collections.Counter(body.key() for body in measured(
        lambda cell: unit(cell, 0, 0, 11.46, 3.13)))
    assert compare(drawn, collections.Counter({(5.73, 3.13): 2})) != []
