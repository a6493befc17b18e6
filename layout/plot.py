#!/usr/bin/env python3
"""Draws doc/layout.png from build/layout/pixel_array.gds: the left dummy and the first pixels."""
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 4

# layer, colour, opacity, in drawing order
STYLE = [
    ((64, 20), "nwell", "#c8e6c9", 0.6),
    ((65, 20), "diff", "#2e7d32", 0.7),
    ((65, 44), "tap", "#6d4c41", 0.7),
    ((66, 20), "poly", "#c62828", 0.55),
    ((68, 20), "met1", "#1565c0", 0.35),
    ((69, 20), "met2", "#8e24aa", 0.45),
    ((70, 20), "met3", "#ef6c00", 0.35),
]


def main():
    library = gdstk.read_gds(ROOT / "build" / "layout" / "pixel_array.gds")
    top = next(cell for cell in library.top_level() if cell.name == "pixel_array")
    pitch = next(ref for ref in top.references).cell.bounding_box()[1][0]
    limit = COLUMNS * pitch
    shapes = top.get_polygons()

    figure, axes = plt.subplots(figsize=(6.5, 8), dpi=110)
    for (layer, datatype), name, colour, alpha in STYLE:
        for polygon in shapes:
            if (polygon.layer, polygon.datatype) != (layer, datatype):
                continue
            if polygon.bounding_box()[0][0] >= limit:
                continue
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)

    height = top.bounding_box()[1][1]
    axes.set_xlim(0, limit)
    axes.set_ylim(0, height)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"pixel_array: left dummy and pixels 0 to {COLUMNS - 2}, pitch {pitch:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "layout.png")


if __name__ == "__main__":
    main()
