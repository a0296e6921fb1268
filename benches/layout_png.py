"""Small PNG of a drawn cell's GDS with the kit's layer colours. Run under $PYTHON_EXE."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 800


def render(gds, png):
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    view.save_image(str(png), round(box.width() * scale) + 20, round(box.height() * scale) + 20)
    print(f"wrote {png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")


def main():
    cells = sys.argv[1:] or ["colpitts_core", "tank_bank"]
    root = Path(__file__).resolve().parent.parent
    for cell in cells:
        render(root / "build" / "layout" / f"{cell}.gds", root / "doc" / f"{cell}.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError) as error:
        print(f"layout_png failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
