"""gc_ota layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Draw the drawn core's GDS into a PNG.")
    parser.add_argument("--gds", default=ROOT / "build/layout/gc_ota.gds", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/img/gc_ota_layout.png", type=Path)
    parser.add_argument("--width", default=900, type=int, help="pixels")
    args = parser.parse_args()
    if not args.gds.exists():
        sys.exit(f"plot_layout: {args.gds} is missing; build it with layout/gc_ota.tcl first")

    # Load the layout with the kit's colours, every level of the hierarchy shown
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Keep the picture's aspect ratio to the cell's
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(db.DBox(box))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.width, height)
    print(f"plot_layout: wrote {args.out} ({args.width} x {height} px, {args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
