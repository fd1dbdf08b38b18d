#!/usr/bin/env python3
# Layout picture of the noise amplifier core

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "noise_amp.gds"
PNG = ROOT / "doc" / "plots" / "noise_amp_layout.png"
WIDTH = 600
MAX_BYTES = 200_000


def main():
    if not GDS.is_file():
        sys.exit(f"layout_png: {GDS} is missing, run make layout first")
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    # Load the cell with the kit's layer colours, every level shown
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(lyp))
    view.max_hier()

    # Fit the cell with a small margin and keep its aspect ratio
    box = view.active_cellview().cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = round(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    print(f"layout_png: noise_amp is {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")

    # Write the picture and check its size
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, height)
    size = PNG.stat().st_size
    print(f"layout_png: wrote {PNG.relative_to(ROOT)}, {WIDTH} x {height} px, {size} bytes")
    if size > MAX_BYTES:
        sys.exit(f"layout_png: the picture is over {MAX_BYTES} bytes")


if __name__ == "__main__":
    main()
