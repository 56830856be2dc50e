"""Layout picture of the comparator core with its blocks and ports named."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

from .converter import ROOT
from .plots import save

LABELS = ROOT / "build" / "gds" / "comparator-labels.json"
PNG = ROOT / "doc" / "comparator-layout.png"
BLOCK_NAMES = {"regulator": "load regulator", "bias_preamp": "bias and preamplifier", "latch": "latch",
               "trim": "trim array"}
MARGIN_UM = 6.0


def draw(labels, path):
    box = labels["box"]
    image = np.asarray(Image.open(ROOT / labels["image"]).convert("RGB"))
    ports = labels["ports"]
    blocks = labels["blocks"]
    if not ports or not blocks:
        raise ValueError(f"{LABELS}: no ports or no blocks")
    low = min(bottom for _, bottom, _ in blocks) - MARGIN_UM
    high = max(top for _, _, top in blocks) + MARGIN_UM

    figure_ = Figure(figsize=(5.2, 8.0))
    FigureCanvasAgg(figure_)
    axis = figure_.add_axes([0.3, 0.06, 0.4, 0.9])
    axis.imshow(image, extent=(box[0], box[2], box[1], box[3]), interpolation="lanczos")
    width = max(abs(x) for _, x, _ in ports) + MARGIN_UM
    axis.set_xlim(-width - 2, width + 2)
    axis.set_ylim(low, high)
    axis.set_xlabel("x (µm)", fontsize=8)
    axis.set_yticks([])
    axis.tick_params(labelsize=7)

    # Bracket each block on the left
    for name, bottom, top in blocks:
        x = -width - 6
        axis.plot([x, x], [bottom, top], color="k", lw=1.2, clip_on=False)
        axis.plot([x, x + 2], [bottom, bottom], color="k", lw=1.2, clip_on=False)
        axis.plot([x, x + 2], [top, top], color="k", lw=1.2, clip_on=False)
        axis.annotate(BLOCK_NAMES.get(name, name), (x, (bottom + top) / 2), xytext=(-8, 0),
                      textcoords="offset points", ha="right", va="center", fontsize=8, annotation_clip=False)

    # Lead each port label out to the right, spread so that none overlap
    ports = sorted(ports, key=lambda port: port[2])
    spread = np.linspace(low + 10, high - 10, len(ports))
    for (name, x, y), y_text in zip(ports, spread):
        axis.annotate(name, (x, y), xytext=(width + 12, y_text), textcoords="data", ha="left", va="center",
                      fontsize=8, color="C3", annotation_clip=False,
                      arrowprops={"arrowstyle": "-", "color": "C3", "lw": 0.5, "alpha": 0.8})
        axis.plot([x], [y], "o", color="C3", ms=2.5)
    axis.set_title("Comparator core, drawn", fontsize=10)
    save(figure_, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sar10.layout_plot", description=__doc__)
    parser.add_argument("--labels", type=Path, default=LABELS, help="labels written by layout/plot.py")
    parser.add_argument("--out", type=Path, default=PNG, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        with open(args.labels) as handle:
            labels = json.load(handle)
        draw(labels, args.out)
    except (OSError, ValueError, KeyError) as error:
        print(f"layout_plot: stopped: {error}", file=sys.stderr)
        return 1
    print(f"layout_plot: wrote {args.out} from {args.labels}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
