"""PNG pictures of a cell's GDS with the kit's layer colours, for the design notes."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from gaunt import tech

LARGEST_BYTES = 200_000
SIDE = 1200                     # pixels on the longer side
HIDDEN = {"TEXT"}               # device names would cover the devices at this scale


class PictureError(RuntimeError):
    pass


def draw(gds: Path, out: Path, side: int = SIDE) -> Path:
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise PictureError(f"{gds}: no such layout")
    properties = tech.klayout_dir() / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot be read ({error})") from None
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        raise PictureError(f"{gds}: holds no single top cell")
    view.max_hier()

    # Every layer of the cell is shown, whatever the property file hides by default.
    for node in view.each_layer():
        node.visible = node.source_name not in HIDDEN and node.source_layer >= 0
    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    scale = side / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))

    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    size = out.stat().st_size
    if size > LARGEST_BYTES:
        out.unlink()
        raise PictureError(f"{out}: {size} bytes, more than {LARGEST_BYTES}")
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.picture")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--side", type=int, default=SIDE, help="pixels on the longer side")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.out, args.side)
    except (PictureError, tech.KitError) as error:
        print(f"gaunt.picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
