#!/usr/bin/env python3
"""Plot the drawn retention core cells for the datasheet. doc/plots/retention_core_layout.png is generated here."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import baril_retention_core as core  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots" / "retention_core_layout.png"

# drawn bottom to top
STYLE = [
    (core.NWELL, "#c8d8c0", "NWell"),
    (core.ACTIV, "#3a9a3a", "Activ"),
    (core.PSD, None, None),
    (core.POLYRES, "#b03060", "rhigh body"),
    (core.GATPOLY, "#d03030", "GatPoly"),
    (core.METAL1, "#4060d0", "Metal1"),
    (core.METAL2, "#d0a020", "Metal2"),
    (core.METAL3, "#8040c0", "Metal3"),
    (core.METAL4, "#20a0a0", "Metal4"),
    (core.METAL5, "#909090", "Metal5"),
    (core.TOPMETAL1, "#604020", "TopMetal1"),
]


def draw(axis, cell):
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    for layer, color, name in STYLE:
        if color is None or layer not in shapes:
            continue
        axis.add_collection(PolyCollection(shapes[layer], facecolors=color, edgecolors="none", alpha=0.55, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axis.set_xlim(x0 - 2, x1 + 2)
    axis.set_ylim(y0 - 2, y1 + 2)
    axis.set_aspect("equal")
    axis.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axis.tick_params(labelsize=7)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    footer, ladder, vreg = (build() for build in core.CELLS.values())
    figure = plt.figure(figsize=(10, 6.4))
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 3], height_ratios=[1, 1])
    axes = [figure.add_subplot(grid[0, 0]), figure.add_subplot(grid[0, 1]), figure.add_subplot(grid[1, :])]
    for axis, cell in zip(axes, (footer, ladder, vreg)):
        draw(axis, cell)
        axis.set_ylabel("um", fontsize=7)
    handles, labels = axes[-1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
