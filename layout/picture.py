# ==============================================================================
# picture.py               PNG of a drawn cell
# ==============================================================================

import os
from pathlib import Path

try:
    import pya as lay
except ImportError:
    from klayout import lay

# klayout -zz -rd cell=segment -r layout/picture.py draws the segment
CELL       = globals().get("cell", "serializer")
ROOT       = Path(__file__).resolve().parent.parent
LAYOUT     = ROOT / "build" / "layout" / f"{CELL}.gds"
PICTURE    = ROOT / "doc" / "figures" / f"{CELL}_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH      = {"serializer": 1600, "segment": 2400}.get(CELL, 1600)

if not LAYOUT.exists():
    raise SystemExit(f"picture.py: no layout {LAYOUT}")

view = lay.LayoutView()
view.load_layout(str(LAYOUT))
view.load_layer_props(str(PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 20
PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PICTURE), WIDTH, height)
print(f"wrote {PICTURE}")
