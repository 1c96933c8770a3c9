"""Layout picture"""

import argparse
import os
from pathlib import Path

import pya

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")
    if not LAYERS.is_file():
        raise SystemExit(f"no layer properties at {LAYERS}")

    # draw every layer with the kit's colours, the whole cell in view
    view = pya.LayoutView()
    view.load_layout(args.gds, False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    cell = view.active_cellview().cell
    box = cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"layout picture of {args.gds} in {args.png}, {args.width} by {height} pixels", flush=True)


if __name__ == "__main__":
    main()
