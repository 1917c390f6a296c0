#!/usr/bin/env python3
# one sg13_lv_nmos with its bulk on its source, in its own isolated p-well
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import core  # noqa: E402

layout = core.db.Layout()
layout.dbu = 0.001
sheet = core.Sheet(layout, "iso_nmos")

# device, gate contact below, p-well tie on the left
sheet.pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "1"})
sheet.box("GatPoly", 0.255, -0.62, 0.555, -0.18)
sheet.contacts(0.325, -0.55, 0.485, -0.39)
sheet.box("Metal1", 0.255, -0.62, 0.555, -0.32)
sheet.ptap(-1.3, 0.6, -0.5, 1.4)
sheet.box("Metal1", -1.3, 0.6, 0.23, 1.4)

sheet.isolated_well(-2.1, -1.4, 1.61, 2.8)
sheet.ptap(3.3, 0.6, 4.1, 1.4)

sheet.label("Metal1", 0.66, 1.0, "d")
sheet.label("Metal1", 0.405, -0.47, "g")
sheet.label("Metal1", -0.9, 1.0, "s")
sheet.label("Metal1", -0.2, -2.0, "vdd")
sheet.label("Metal1", 3.7, 1.0, "vss")

out = core.ROOT / "build" / "layout" / "test"
out.mkdir(parents=True, exist_ok=True)
layout.write(str(out / "iso_nmos.gds"))
