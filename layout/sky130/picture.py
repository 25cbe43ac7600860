"""Pictures of the built regulator layout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TAP = (65, 44)
PSDM = (94, 20)
NWELL = (64, 20)


def amplifier_box(layout):
    """Box of the substrate ring around the amplifier rows: the widest p-tap ring with a hole."""
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    ptap = (region(TAP) & region(PSDM) - region(NWELL)).merged()
    rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    if not rings:
        raise ValueError("the layout has no closed substrate ring")
    widest = max(rings, key=lambda polygon: polygon.bbox().width())
    return widest.bbox().to_dtype(layout.dbu).enlarged(2.0, 2.0)


def draw(gds, out, box=None, size=(1400, 1500)):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.is_file():
        view.load_layer_props(str(props))
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    view.save_image(str(out), *size)
    print(f"picture: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="picture", description="draw the block and its amplifier rows")
    parser.add_argument("gds", help="built layout")
    parser.add_argument("folder", help="folder that takes layout.png and layout_amplifier.png")
    arguments = parser.parse_args(argv)
    gds = Path(arguments.gds)
    if not gds.is_file():
        print(f"picture: no layout {gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(gds))
        box = amplifier_box(layout)
    except (RuntimeError, ValueError) as error:
        print(f"picture: {gds}: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Draw the whole block, then the amplifier rows
    draw(gds, folder / "layout.png")
    draw(gds, folder / "layout_amplifier.png", box, (1600, int(1600 * box.height() / box.width())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
