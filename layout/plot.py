import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
# layer, datatype: colour, opacity, legend name (drawn bottom to top; cuts left out)
STYLE = {
    (64, 20): ("#b8d8b8", 0.5, "nwell"),
    (65, 20): ("#2e8b57", 0.8, "diff"),
    (65, 44): ("#7aa37a", 0.8, "tap"),
    (66, 20): ("#d03030", 0.8, "poly"),
    (67, 20): ("#9060c0", 0.45, "li"),
    (68, 20): ("#3060d0", 0.35, "met1"),
    (69, 20): ("#d0a020", 0.35, "met2"),
    (70, 20): ("#20a0a0", 0.25, "met3"),
    (71, 20): ("#808080", 0.25, "met4"),
}


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    flat = top.copy("flat").flatten()
    layers = {}
    for polygon in flat.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = flat.bounding_box()
    fig, ax = plt.subplots(figsize=(6.0, 6.0 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for key, (colour, alpha, name) in STYLE.items():
        if key in layers:
            ax.add_collection(PolyCollection(layers[key], facecolors=colour, edgecolors="none", alpha=alpha,
                                             label=name))
    for label in flat.labels:
        if label.texttype == 5:
            ax.annotate(label.text, label.origin, fontsize=4, ha="center", va="center")
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


if __name__ == "__main__":
    main(*(sys.argv[1:3] or (ROOT / "build/layout/pa_core.gds", ROOT / "doc/plots/pa_core_layout.png")))
