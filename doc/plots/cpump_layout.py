"""Generates doc/plots/cpump_layout.png, the drawn charge pump from build/layout/cpump.gds (make layout)."""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LAYOUT = ROOT / "build" / "layout" / "cpump.gds"
TARGET = ROOT / "doc" / "plots" / "cpump_layout.png"

# port labels sit on metal text layers; the kit cells' own notes are left out
PORT_TEXT = {(8, 25), (10, 25), (30, 25), (50, 25)}

# drawn from the bottom up
LAYERS = [
    ("NWell", (31, 0), "#d9d0a0"),
    ("Activ", (1, 0), "#3a9a3a"),
    ("GatPoly", (5, 0), "#c03030"),
    ("PolyRes", (128, 0), "#e08020"),
    ("Metal1", (8, 0), "#3050c0"),
    ("Metal2", (10, 0), "#b040b0"),
    ("Metal3", (30, 0), "#20a0b0"),
    ("Metal4", (50, 0), "#e0a020"),
    ("MIM", (36, 0), "#705040"),
]


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT.relative_to(ROOT)} is missing: run make layout first")
    top = gdstk.read_gds(str(LAYOUT)).top_level()
    if len(top) != 1 or top[0].name != "cpump":
        sys.exit("the layout has no single top cell cpump")
    cell = top[0]
    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for name, (layer, datatype), colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if not shapes:
            sys.exit(f"the layout has no {name}")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
    for label in cell.labels:
        if (label.layer, label.texttype) not in PORT_TEXT:
            continue
        axes.annotate(label.text, label.origin, fontsize=5, color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"cpump as drawn, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(handles=[Patch(color=colour, alpha=0.55, label=name) for name, _, colour in LAYERS],
                fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(TARGET, dpi=110)


if __name__ == "__main__":
    main()
