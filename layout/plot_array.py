# Write the PNG of the drawn kabrbl array

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "kabrbl_array.gds"
PNG = ROOT / "doc" / "img" / "kabrbl_array.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH, HEIGHT = 1400, 560

# Load the array with the kit's layer colours, labels hidden
print(f"plot_array.py: reading {GDS}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(str(GDS))
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()

# Draw the PNG in colour with no oversampling, which keeps it under 200 kB
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), WIDTH, HEIGHT, 1, 1, 0, db.DBox(), False)
print(f"plot_array.py: wrote {PNG}, {PNG.stat().st_size // 1024} kB")
