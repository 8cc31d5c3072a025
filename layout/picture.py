import os
from pathlib import Path

import pya

# Renders a GDS with the kit's layer colours for the documents, in klayout -zz -r.

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 300 * 1024
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def setting(name, default):
    value = globals().get(name)
    return value if value else default


def main():
    source = Path(setting("gds", ROOT / "build/gds/rectifier_core.gds"))
    target = Path(setting("png", ROOT / "doc/rectifier_core.png"))
    width = int(setting("width", 1600))

    view = pya.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # height follows the cell's aspect ratio
    extent = view.active_cellview().cell.dbbox()
    ratio = min(2.0, max(0.1, extent.height() / max(extent.width(), 1e-3)))

    # dense stipples compress badly, so the image shrinks until it fits
    target.parent.mkdir(parents=True, exist_ok=True)
    while True:
        height = int(width * ratio)
        view.save_image(str(target), width, height)
        if target.stat().st_size <= LIMIT or width <= 400:
            break
        width = int(width * 0.8)
    print(f"{target}: {width} by {height} pixels, {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
