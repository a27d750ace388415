#!/usr/bin/env python3
import argparse
import os

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn from the bottom up; layers not listed are left out
STYLE = [
    ((31, 0), "NWell", "#c8e6c9", 0.5),
    ((44, 0), "ThickGateOx", "#eeeeee", 0.3),
    ((1, 0), "Activ", "#2e7d32", 0.8),
    ((14, 0), "pSD", "#f9a825", 0.15),
    ((128, 0), "PolyRes", "#6a1b9a", 0.6),
    ((5, 0), "GatPoly", "#d32f2f", 0.8),
    ((8, 0), "Metal1", "#1565c0", 0.45),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#00897b", 0.5),
    ((50, 0), "Metal4", "#ef6c00", 0.5),
    ((67, 0), "Metal5", "#5d4037", 0.35),
    ((36, 0), "MIM", "#9e9d24", 0.35),
    ((126, 0), "TopMetal1", "#546e7a", 0.3),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "layout", "ldo_core.gds"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "ldo_core_layout.png"))
    parser.add_argument("--cell", default="ldo_core")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"plot.py: no cell {args.cell} in {args.gds}")
    top = cells[args.cell]
    (x0, y0), (x1, y1) = top.bounding_box()

    width = 7.5
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6))
    handles = []
    for (layer, datatype), name, colour, alpha in STYLE:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=max(alpha, 0.5), label=name))
    # blocks and capacitors by name; the ports, 1.2 um apart on the left edge, would not be legible
    for reference in top.references:
        (bx0, by0), (bx1, by1) = reference.bounding_box()
        axes.text((bx0 + bx1) / 2, (by0 + by1) / 2, reference.cell.name, fontsize=7, ha="center", va="center",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})

    axes.set_xlim(x0 - 12, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=6)
    axes.legend(handles=handles, fontsize=5, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out, dpi=args.dpi)
    print(f"wrote {os.path.relpath(args.out, ROOT)}: {os.path.getsize(args.out) // 1024} kB")


if __name__ == "__main__":
    main()
