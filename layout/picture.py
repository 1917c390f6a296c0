#!/usr/bin/env python3
# writes doc/ai_load.png and doc/negm_pair.png from the drawn leaves in build/layout
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"

for cell in ("ai_load", "negm_pair"):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(ROOT / "doc" / f"{cell}.png"), 1200, 400 if cell == "ai_load" else 600)
