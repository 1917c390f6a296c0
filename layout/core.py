#!/usr/bin/env python3
# draws the oscillator core leaves ai_load and negm_pair with the kit's PCells
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["KLAYOUT_PATH"]) / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

# device sizes, as in xschem/place.py (w, l, fingers for MOS, w, l for rppd and cap_cmim)
SIZES = {
    "M2": ("24u", "0.13u", 12),     # followers M2p, M2n
    "MS": ("6u", "0.13u", 3),       # range switches
    "MTA": ("2.2u", "0.13u", 1),    # triode devices across the range-A segments
    "MTB": ("9u", "0.13u", 3),      # triode devices across the range-B segments
    "MD": ("2u", "0.13u", 1),       # triode gate replica
    "MV": ("4u", "0.5u", 2),        # vtune converter
    "ME": ("2u", "0.13u", 1),       # converter enable
    "MIp": ("1u", "0.13u", 1),      # range inverter
    "MIn": ("0.5u", "0.13u", 1),
    "RA": ("0.5u", "80u"),          # range-A segments RAp, RAn
    "RB": ("0.5u", "20u"),          # range-B segments RBp, RBn
    "RT": ("0.5u", "190u"),         # triode gate resistors
    "RS": ("0.5u", "19u"),          # converter resistor
    "Cx": ("13u", "13u"),           # gate boost capacitors Cxp, Cxn
    "CT": ("5u", "5u"),             # triode midpoint capacitors
    "M1": ("60u", "0.13u", 30),     # pair M1p, M1n
    "M2r": ("3u", "0.13u", 2),      # follower replica
    "Cc": ("10u", "10u"),           # coupling capacitors Ccp, Ccn
    "RG": ("0.5u", "96u"),          # gate bias resistors RGp, RGn
    "RDA": ("0.5u", "67u"),         # bias divider RA
    "RDB": ("0.5u", "29u"),         # bias divider RB
    "CB": ("10u", "10u"),           # bias decoupling
}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def um(value):
    return float(value.rstrip("u"))


class Sheet:
    """one cell being drawn, in um"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.layer(name)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, x, y, text):
        # the pin box stays inside the narrowest wire, a finger's Metal1
        self.cell.shapes(self.layer(metal, 25)).insert(db.DText(text, x, y))
        self.cell.shapes(self.layer(metal, 2)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        # the kit's PCells are made one at a time, parameters as strings
        device = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device.dbbox().transformed(trans)

    def cuts(self, name, x0, y0, x1, y1, size, space):
        # an array of cuts centred in the box
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x = round(left + i * pitch, 3)
                y = round(bottom + j * pitch, 3)
                self.box(name, x, y, x + size, y + size)

    def contacts(self, x0, y0, x1, y1):
        self.cuts("Cont", x0, y0, x1, y1, 0.16, 0.18)

    def via(self, lower, upper, x0, y0, x1, y1):
        # cuts between two metals, with both metals drawn over the box
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            margin = 0.1
            if VIAS[index] == "TopVia1":
                self.cuts("TopVia1", x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42, 0.42, 0.42)
            else:
                self.cuts(VIAS[index], x0 + margin, y0 + margin, x1 - margin, y1 - margin, 0.19, 0.29)

    def ptap(self, x0, y0, x1, y1):
        # substrate or p-well tie, drawn plainly so that it extracts as a wire
        self.box("Activ", x0, y0, x1, y1)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.box("Metal1", x0, y0, x1, y1)

    def isolated_well(self, x0, y0, x1, y1, walls=()):
        """p-well pockets in the box, split at each wall's centre x, in one ring of NWell on nBuLay

        The NWell ring and walls are 1.05 um wide with an N+ tie and Metal1 along them; the Metal1
        ring is returned as boxes so that the caller can tie it to vdd."""
        ring = 1.05
        outer = db.DBox(x0 - ring, y0 - ring, x1 + ring, y1 + ring)
        bars = [db.DBox(outer.left, outer.bottom, outer.right, y0),
                db.DBox(outer.left, y1, outer.right, outer.top),
                db.DBox(outer.left, y0, x0, y1),
                db.DBox(x1, y0, outer.right, y1)]
        bars += [db.DBox(x - ring / 2, y0, x + ring / 2, y1) for x in walls]
        for bar in bars:
            self.box("NWell", bar.left, bar.bottom, bar.right, bar.top)
        self.box("nBuLay", outer.left + 0.4, outer.bottom + 0.4, outer.right - 0.4, outer.top - 0.4)
        for index, bar in enumerate(bars):
            tie = bar.enlarged(-0.24, -0.24)
            if index >= 2:
                # walls stop short of the horizontal bars, whose ties run through the corners
                tie = db.DBox(tie.left, y0 - 0.24, tie.right, y1 + 0.24)
            self.box("Activ", tie.left, tie.bottom, tie.right, tie.top)
            self.box("Metal1", tie.left, tie.bottom, tie.right, tie.top)
            if index >= 2:
                self.contacts(tie.left + 0.07, y0 + 0.3, tie.right - 0.07, y1 - 0.3)
            else:
                self.contacts(tie.left + 0.07, tie.bottom + 0.07, tie.right - 0.07, tie.top - 0.07)
        return outer
