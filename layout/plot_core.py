#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_core.py                 PNG of the drawn core's main layers
# ------------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "unawin_core.gds"
PNG = ROOT / "doc" / "plots" / "unawin_core.png"

# ---- drawing order, bottom first --------------------------------------------------------------
LAYERS = [
    ("n-well",   (64, 20), "#c8c8a0", 0.35),
    ("diff/tap", (65, 20), "#3c9c3c", 0.60),
    ("diff/tap", (65, 44), "#3c9c3c", 0.60),
    ("poly",     (66, 20), "#d03030", 0.60),
    ("res body", (66, 13), "#8040a0", 0.70),
    ("li",       (67, 20), "#6a6aff", 0.35),
    ("met1",     (68, 20), "#2080c0", 0.40),
    ("met2",     (69, 20), "#e08020", 0.40),
    ("met3",     (70, 20), "#40b0a0", 0.45),
]


def main():
    library = gdstk.read_gds(str(GDS))
    top = next(cell for cell in library.top_level() if cell.name == "unawin_core")
    flat = top.copy("flat").flatten()

    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # size from the guard ring's outer edge, not from the implants past it
    points = [point for polygon in shapes[(65, 44)] for point in polygon]
    x0, y0 = min(x for x, _ in points), min(y for _, y in points)
    x1, y1 = max(x for x, _ in points), max(y for _, y in points)
    width, height = x1 - x0, y1 - y0
    scale = 7.0 / max(width, height)
    figure, axes = plt.subplots(figsize=(width * scale + 1.6, height * scale + 0.6), dpi=110)

    shown = set()
    for name, key, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        tag = None if name in shown else name
        shown.add(name)
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=tag))

    # ---- scale bar --------------------------------------------------------------------------
    bar = 10 if width < 120 else 20
    bx, by = x0 + 1, y0 - 3
    axes.plot([bx, bx + bar], [by, by], color="black", linewidth=2)
    axes.text(bx + bar / 2, by - 1, f"{bar} um", ha="center", va="top", fontsize=8)

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 7, y1 + 2)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"unawin_core, {width:.1f} um x {height:.1f} um", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)

    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG, bbox_inches="tight")
    print(f"wrote {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
