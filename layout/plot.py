# ---------------------------------------------------------------------------
# plot.py : PNG pictures of the drawn leaf cells
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ---------------------------------------------------------------- colours, bottom layer first
LAYERS = [
    ((31, 0),  "NWell",     "#d8c8a0", 0.5),
    ((1, 0),   "Activ",     "#3cb043", 0.6),
    ((5, 0),   "GatPoly",   "#d03030", 0.7),
    ((128, 0), "PolyRes",   "#e07020", 0.7),
    ((8, 0),   "Metal1",    "#3050d0", 0.45),
    ((10, 0),  "Metal2",    "#a040c0", 0.4),
    ((30, 0),  "Metal3",    "#20a0a0", 0.4),
    ((67, 0),  "Metal5",    "#808080", 0.25),
    ((36, 0),  "MIM",       "#c0a000", 0.3),
    ((126, 0), "TopMetal1", "#c06000", 0.2),
]


def plot(gds, png):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(9, 8), dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="PNG picture of each drawn cell")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/layout")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        png = Path(args.out) / f"{name}.png"
        plot(Path(args.gds) / f"{name}.gds", png)
        print(f"{name}: {png}")


if __name__ == "__main__":
    main()
