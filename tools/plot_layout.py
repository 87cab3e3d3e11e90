#!/usr/bin/env python3
"""Picture of a drawn cell for doc/, in the kit's layer colours, with its name, commit and a scale bar."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

try:
    import klayout.db as kdb
    import klayout.lay as klay
except ImportError:
    sys.exit("plot_layout: error: this interpreter has no klayout module")

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 800
MARGIN_UM = 4.0


def drawn_at(paths):
    """Short commit of the checkout, marked when the sources of the layout differ from it."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        sys.exit(f"plot_layout: error: no commit to name: {head.stderr.strip()}")
    commit = head.stdout.strip()
    if git("diff", "--quiet", "HEAD", "--", *paths).returncode != 0:
        commit += " with uncommitted changes"
    return commit


def scale_length(width_um):
    """Round length near a fifth of the width."""
    target = width_um / 5
    for step in (1000, 500, 200, 100, 50, 20, 10, 5, 2, 1):
        if step <= target:
            return step
    return 1


def render(gds, cell, image):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for path in (Path(gds), layers):
        if not path.is_file():
            sys.exit(f"plot_layout: error: no {path}")

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot_layout: error: {gds} has no cell named {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(layers))
    view.max_hier()

    box = top.dbbox()
    span = max(box.width(), box.height()) + 2 * MARGIN_UM
    centre = box.center()
    window = kdb.DBox(centre.x - span / 2, centre.y - span / 2, centre.x + span / 2, centre.y + span / 2)
    view.zoom_box(window)
    view.save_image(str(image), PIXELS, PIXELS)
    return box, window


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--sources", nargs="*", default=["layout", "xschem"],
                        help="paths whose uncommitted changes mark the commit in the title")
    args = parser.parse_args()

    commit = drawn_at(args.sources)
    with tempfile.TemporaryDirectory(prefix="plot_layout_") as folder:
        raw = Path(folder) / "raw.png"
        box, window = render(args.gds, args.cell, raw)
        pixels = mpimg.imread(raw)

    figure, axes = plt.subplots(figsize=(8, 8.4), dpi=100)
    axes.imshow(pixels, extent=(window.left, window.right, window.bottom, window.top), interpolation="nearest")
    axes.set_axis_off()
    axes.set_title(f"{args.cell}, {box.width():.0f} x {box.height():.0f} um, drawn at commit {commit}")

    # scale bar in a strip under the picture
    length = scale_length(box.width())
    strip = 0.06 * window.height()
    axes.set_ylim(window.bottom - strip, window.top)
    y = window.bottom - strip / 3
    axes.plot([box.left, box.left + length], [y, y], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(box.left + length + strip / 4, y, f"{length} um", ha="left", va="center")

    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_layout: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
