"""Layout pictures"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def picture(gds, png, properties):
    """Render one GDS file, all levels shown, into a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 1200)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: pictures.py OUTPUT_FOLDER GDS...")
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    properties = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    failed = 0
    for name in sys.argv[2:]:
        gds = Path(name)
        if not gds.is_file():
            print(f"pictures: {gds} is missing")
            failed += 1
            continue

        # name the block's picture after its design, each cell's after the cell
        stem = gds.parent.parent.name if gds.stem == "6_final" else gds.stem
        png = out / f"{stem}.png"
        picture(gds, png, properties)
        print(f"pictures: wrote {png}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
