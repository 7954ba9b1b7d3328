import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE = 600             # pixels on the longer side


def render(cell):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.width() >= box.height():
        width, height = SIZE, max(1, round(SIZE * box.height() / box.width()))
    else:
        width, height = max(1, round(SIZE * box.width() / box.height())), SIZE
    output = ROOT / "doc" / f"{cell}.png"
    output.parent.mkdir(exist_ok=True)
    view.save_image(str(output), width, height)
    print(f"wrote {output.relative_to(ROOT)}: {width} x {height}, {output.stat().st_size} bytes")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: png.py CELL ...")
    for cell in sys.argv[1:]:
        render(cell)


if __name__ == "__main__":
    main()
