import argparse
from pathlib import Path

import klayout.lay as lay

from oshen_tile.tech import kit

LIMIT = 200_000             # bytes


class PictureError(RuntimeError):
    pass


def draw(gds, png, width=900, layers=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell",
                                      "Activ", "GatPoly")):
    """A PNG of the layout's top cell with a few layers shown, from the kit's layer colours."""
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise PictureError(f"{gds} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.klayout_folder() / "tech" / "sg13g2.lyp"))
    shown = {kit.layer(name) for name in layers}
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if png.stat().st_size > LIMIT:
        raise PictureError(f"{png} takes {png.stat().st_size} bytes, more than {LIMIT}")
    return png.stat().st_size


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    print(f"wrote {args.png}, {draw(args.gds, args.png, args.width)} bytes")


if __name__ == "__main__":
    main()
