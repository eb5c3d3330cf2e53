"""Picture of the column slice."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent if "__file__" in globals() else Path(".").resolve()
SOURCE = ROOT / "build" / "slice.gds"        # written by layout/slice.py
TARGET = ROOT / "doc" / "slice.png"


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else SOURCE
    target = Path(argv[2]) if len(argv) > 2 else TARGET
    if not source.exists():
        sys.exit(f"{source} is missing: run layout/slice.py first")

    # show the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write a small image, tall as the slice
    box = view.box()
    height = 900
    width_px = max(200, int(height * box.width() / box.height()))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width_px, height)
    print(f"{source} -> {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
