# tia_core layout plot

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tia_core.gds"
PNG = ROOT / "doc" / "tia_core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Show only the layers that explain the floorplan
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (86, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or layer.source_datatype == 5
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1400, 800)
    print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
