"""Render a drawn cell's GDS as a small PNG for the README and the datasheet (doc/).

Run: python3 layout/render.py build/gds/lfp_core.gds doc/lfp_core_layout.png   (`make layout-png`)

Draws the flattened cell's main layers (n-well, diffusion, poly, li, met1 to met4, the MIM top
plate) as filled outlines in the usual colours, with a scale in um. The PNG is generated: it is
committed beside this script, which makes it again from the GDS.
"""
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): name, colour, alpha; drawn in this order (lowest first)
LAYERS = [
    ((64, 20), "nwell", "#b0b0b0", 0.25),
    ((65, 20), "diff", "#2ca02c", 0.55),
    ((66, 20), "poly", "#d62728", 0.55),
    ((67, 20), "li1", "#9467bd", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#ff7f0e", 0.35),
    ((70, 20), "met3", "#17becf", 0.35),
    ((71, 20), "met4", "#8c564b", 0.35),
    ((89, 44), "capm", "#e377c2", 0.45),
]


def render(gds, png, cell_name=None, width_in=4.0):
    lib = gdstk.read_gds(str(gds))
    tops = lib.top_level()
    if cell_name:
        cells = [c for c in lib.cells if c.name == cell_name]
        if not cells:
            raise SystemExit(f"render: no cell {cell_name} in {gds}")
        top = cells[0]
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise SystemExit(f"render: {gds} has {len(tops)} top cells; name one")
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    h_in = width_in * (y1 - y0) / (x1 - x0)
    fig, ax = plt.subplots(figsize=(width_in, h_in), dpi=110)
    drawn = 0
    for (layer, dtype), name, colour, alpha in LAYERS:
        polys = [p.points for p in flat.polygons if p.layer == layer and p.datatype == dtype]
        if not polys:
            continue
        drawn += len(polys)
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors=colour,
                                         linewidths=0.2, alpha=alpha, label=name))
    if drawn == 0:
        raise SystemExit(f"render: {gds} has none of the drawn layers")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=8)
    ax.tick_params(labelsize=6)
    ax.legend(fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, bbox_inches="tight")
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/render.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
