#!/usr/bin/env python3
"""Write a PNG of build/gds/ldo_core.gds to doc/ldo_core.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "ldo_core.gds"
IMAGE = ROOT / "doc" / "ldo_core.png"
WIDTH, HEIGHT = 1400, 560


def main():
    if not LAYOUT.is_file():
        raise SystemExit(f"error: {LAYOUT.relative_to(ROOT)} is missing; run layout/ldo_core.py first")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if "PDK_ROOT" not in os.environ or not properties.is_file():
        raise SystemExit(f"error: no layer properties at {properties}; PDK_ROOT must point at the folder that holds sky130A")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(IMAGE), WIDTH, HEIGHT)
    print(f"wrote {IMAGE.relative_to(ROOT)} ({IMAGE.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    sys.exit(main())
