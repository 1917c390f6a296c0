#!/usr/bin/env python3
# core leaves ai_load and negm_pair from the kit's PCells at coordinates chosen for this core,
# with only the device sizes taken from build/netlist
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["KLAYOUT_PATH"]) / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
# the kit writes and deletes fixed names in the temp folder, so runs side by side collide
tempfile.tempdir = tempfile.mkdtemp(prefix="tunko-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path(os.environ.get("TUNKO_NETLIST", ROOT / "build" / "netlist"))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def um(value):
    """a SPICE length in um"""
    text = str(value).lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text) * 1e6


def grid(value):
    # a length as the PCells take it, on the 5 nm grid
    return f"{round(value / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def sizes(cell):
    """name -> (model, w, l, ng, nets) of each device of a leaf's netlist"""
    path = NETLIST / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"{path} is missing, run make netlist first")
    lines, devices, inside = [], {}, False
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for words in (line.split() for line in lines):
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if params.get("m", "1") != "1":
                raise SystemExit(f"{cell}: {words[0]} has m={params['m']}, draw separate devices")
            devices[words[0][1:]] = (plain[-1], um(params["w"]), um(params["l"]),
                                     int(params.get("ng", "1")), plain[:-1])
    return devices


def shapes(cell, layout, name):
    boxes = []
    found = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not found.at_end():
        if not found.shape().is_text():
            boxes.append(found.shape().dbbox().transformed(found.dtrans()))
        found.next()
    return boxes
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

    def ptap(self, x0, y0, x1, y1):
        # substrate or p-well tie, drawn plainly so that it extracts as a wire
        self.box("Activ", x0, y0, x1, y1)
        self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.box("Metal1", x0, y0, x1, y1)

    def isolated_well(self, x0, y0, x1, y1, walls=()):
        """p-well pockets in the box, split at each wall's centre x, in one ring of NWell on nBuLay

        The ring and walls are 1.05 um wide, with an n+ tie and Metal1 along them for the caller
        to tie to vdd. nBuLay stops 0.4 um inside the ring's outer edge, as in the kit's isolbox."""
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



    # wiring
    def stack(self, x, y, low, high):
        """pads from metal low to metal high at (x, y), with the vias between"""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for index in range(first, last):
            self.box(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def line(self, metal, x0, y0, x1, y1, half=0.15):
        """a straight wire between two points, half its width about them"""
        self.box(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # devices
    def mos(self, kind, w, l, ng, x, y, dummy=False, down=None, pads=False):
        """a MOS with its Activ's lower left at (x, y), gate bar above, sources joined below,
        drains joined on Metal2 at mid height; a dummy is one Metal1 slab down to down"""
        device = self.layout.create_cell(kind, "SG13_dev", {"w": grid(w), "l": grid(l), "ng": str(ng)})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        active = max(shapes(device, self.layout, "Activ"), key=lambda b: b.area())
        width, height = active.width(), active.height()
        strips = sorted({round((b.left + b.right) / 2, 3) for b in shapes(device, self.layout, "Metal1")})
        polys = sorted({(b.left, b.right) for b in shapes(device, self.layout, "GatPoly")})
        left, right = x + polys[0][0], x + polys[-1][1]
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        top = y + height
        self.box("GatPoly", left, top + 0.1, right, top + 0.475)
        self.contacts(left + 0.07, top + 0.245, right - 0.07, top + 0.405)
        if dummy:
            self.box("Metal1", x, down, x + width, top + 0.45)
            return width
        self.box("Metal1", left, top + 0.2, right, top + 0.6)
        sources, drains = [x + c for c in strips[0::2]], [x + c for c in strips[1::2]]
        for c in sources:
            self.box("Metal1", c - 0.08, y - 0.3, c + 0.08, y)
        self.box("Metal1", sources[0] - 0.08, y - 0.6, sources[-1] + 0.08, y - 0.3)
        for c in drains:
            if pads:
                # each drain straight up to Metal3 at mid height
                self.box("Metal1", c - 0.13, y + height / 2 - 0.2, c + 0.13, y + height / 2 + 0.2)
                self.box("Metal2", c - 0.15, y + height / 2 - 0.25, c + 0.15, y + height / 2 + 0.25)
                self.box("Metal3", c - 0.15, y + height / 2 - 0.25, c + 0.15, y + height / 2 + 0.25)
                for via in ("Via1", "Via2"):
                    self.box(via, c - 0.095, y + height / 2 - 0.095, c + 0.095, y + height / 2 + 0.095)
                continue
            self.box("Metal1", c - 0.13, y, c + 0.13, top)
            self.box("Metal2", c - 0.13, y + 0.05, c + 0.13, top - 0.05)
            self.cuts("Via1", c - 0.095, y + 0.1, c + 0.095, top - 0.1, 0.19, 0.29)
        if not pads:
            self.box("Metal2", drains[0] - 0.13, y + height / 2 - 0.2, drains[-1] + 0.13, y + height / 2 + 0.2)
        return {"x": (left + right) / 2, "gate": top + 0.4, "source": y - 0.45, "drain": y + height / 2,
                "left": x, "right": x + width, "top": top, "drains": drains}

    def pockets(self, x0, y0, halves):
        """NMOS with their bulk on their source, each between two dummies in its own p-well,
        the wells side by side in one NWell ring on nBuLay; halves gives (w, l, ng) of each"""
        found, inner = [], []
        x = x0
        for w, l, ng in halves:
            d1 = x + 0.6
            dummy = self.mos("nmos", w / ng, l, 1, d1, y0, dummy=True, down=y0 - 1.45)
            device = self.mos("nmos", w, l, ng, d1 + dummy + 0.3, y0, pads=True)
            d2 = device["right"] + 0.3
            self.mos("nmos", w / ng, l, 1, d2, y0, dummy=True, down=y0 - 1.45)
            end = d2 + dummy + 0.6
            self.ptap(d1, y0 - 1.45, d2 + dummy, y0 - 1.05)
            self.box("Metal1", d1, y0 - 1.45, d2 + dummy, y0 - 0.3)
            device["tie"] = y0 - 0.9
            found.append(device)
            inner.append((x, end))
            x = end + 1.05
        walls = [right + 0.525 for _, right in inner[:-1]]
        outer = self.isolated_well(x0, y0 - 2.25, inner[-1][1], found[0]["top"] + 0.8, walls)
        walls = [x0 - 0.525] + walls + [inner[-1][1] + 0.525]
        # drains and ring on one Metal3 strap at mid height
        middle = found[0]["drain"]
        for x in walls:
            self.stack(x, middle, "Metal1", "Metal3")
        self.line("Metal3", walls[0], middle, walls[-1], middle, 0.2)
        return found, walls, outer

    def resistor(self, w, length, x, y, most=12.0):
        """an rppd in an even number of serial segments of at most most um, both ends below"""
        segments = 2 * int(-(-length // (2 * most)))
        params = {"w": grid(w), "l": grid(length / segments), "b": "0", "NumberOfSegments": segments,
                  "SegmentConnection": "Serial", "SegmentSpacing": "2u"}
        device = self.layout.create_cell("rppd", "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        ends = sorted(b.center().x for b in shapes(device, self.layout, "Metal1") if b.top < 0 and b.width() < 1)
        box = device.dbbox().moved(x, y)
        return (x + ends[0], y - 0.28), (x + ends[-1], y - 0.28), box

    def capacitor(self, side, x, y, tab_y, bottom_y, right=True):
        """a cap_cmim with its MIM's lower left at (x, y); the top plate leaves by a TopMetal1 tab
        at tab_y and the bottom plate by a Metal5 tab at bottom_y, both on the right (or left)
        side, and each ends in a Metal5 pad whose centre is returned"""
        device = self.layout.create_cell("cmim", "SG13_dev", {"w": grid(side), "l": grid(side)})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        sign, edge = (1, x + side) if right else (-1, x)
        pad = edge + sign * 2.1
        self.box("TopMetal1", edge - sign * 2.0, tab_y - 1.0, edge + sign * 3.2, tab_y + 1.0)
        self.box("Metal5", edge + sign * 1.2, tab_y - 0.9, edge + sign * 3.0, tab_y + 0.9)
        self.box("TopVia1", pad - 0.21, tab_y - 0.21, pad + 0.21, tab_y + 0.21)
        self.box("Metal5", edge, bottom_y - 0.2, pad + sign * 0.2, bottom_y + 0.2)
        return (pad, tab_y), (pad, bottom_y)

    def rppd(self, w, length, x, y):
        """a one-segment rppd standing at (x, y); returns its lower and upper pad centres"""
        device = self.layout.create_cell("rppd", "SG13_dev", {"w": grid(w), "l": grid(length), "b": "0"})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)

    def block(self, x0, y0, w, length, k, pitch=1.4):
        """2k rppd units of two sides, p n n p p n n p, from x0; each side's units in series along
        x on Metal2 links, above at levels 1.0 (p) and 2.4 (n), below at -1.0 and -2.4;
        returns the side's two end pads, both below"""
        ends, length = {}, round(length / 0.005) * 0.005
        for side, level in (("p", 1.0), ("n", 2.4)):
            xs = [x0 + i * pitch + w / 2 for i in range(2 * k) if "pn"[(i + 1) // 2 % 2] == side]
            for x in xs:
                self.rppd(w, length, x - w / 2, y0)
            for j in range(k - 1):
                a, b = xs[j], xs[j + 1]
                y = y0 + length + level if j % 2 == 0 else y0 - level
                for x in (a, b):
                    pad = y0 + length + 0.28 if j % 2 == 0 else y0 - 0.28
                    self.line("Metal1", x, pad, x, y)
                    self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.line("Metal2", a, y, b, y, 0.2)
            ends[side] = (xs[0], xs[-1])
        return ends

    def cap_down(self, side, x, y):
        """a cap_cmim with its MIM's lower left at (x, y), both plates led out below its bottom edge;
        returns the top and bottom plates' Metal5 pads"""
        device = self.layout.create_cell("cmim", "SG13_dev", {"w": grid(side), "l": grid(side)})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        xm, xb = x + 1.2, x + side - 0.6
        self.box("TopMetal1", xm - 1.0, y - 3.2, xm + 1.0, y + 2.0)
        self.box("Metal5", xm - 0.9, y - 3.0, xm + 0.9, y - 1.2)
        self.box("TopVia1", xm - 0.21, y - 2.31, xm + 0.21, y - 1.89)
        self.box("Metal5", xb - 0.2, y - 2.3, xb + 0.2, y)
        return (xm, y - 2.1), (xb, y - 2.1)

    def channel(self, leads, order, top, pitch=0.8):
        """tracks of order on Metal4 below top; each lead (net, x, y, metal) rises to Metal3 and
        runs on Metal3 to its track"""
        tracks = {net: top - 0.6 - index * pitch for index, level in enumerate(order)
                  for net in (level if isinstance(level, tuple) else (level,))}
        spans, drops = {}, []
        for net, x, y, metal in leads:
            track = tracks[net]
            for other, ox, low, high in drops:
                if other != net and abs(ox - x) < 0.65 and min(y, track) < high + 0.6 and low < max(y, track) + 0.6:
                    raise SystemExit(f"{self.cell.name}: leads of {net} and {other} meet near x {x:.2f}")
            drops.append((net, x, min(y, track), max(y, track)))
            if metal == "Metal5":
                self.stack(x, y, "Metal3", "Metal5")
            elif metal != "Metal3":
                self.stack(x, y, metal, "Metal3")
            self.line("Metal3", x, y, x, track)
            self.stack(x, track, "Metal3", "Metal4")
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            self.line("Metal4", min(xs), tracks[net], max(xs), tracks[net], 0.2)
        return tracks


def same(parts, *names):
    if len({parts[name][1:4] for name in names}) != 1:
        raise SystemExit(f"{', '.join(names)} differ in size, so they cannot be drawn as a matched set")
    return parts[names[0]]


def width_of(layout, kind, w, l, ng):
    device = layout.create_cell(kind, "SG13_dev", {"w": grid(w), "l": grid(l), "ng": str(ng)})
    return max(shapes(device, layout, "Activ"), key=lambda b: b.area()).width()


def negm_pair(layout):
    parts = sizes("negm_pair")
    s = Sheet(layout, "negm_pair")
    _, w, l, ng, _ = same(parts, "M1p", "M1n")
    if ng % 4:
        raise SystemExit(f"M1p has {ng} fingers, a multiple of 4 is drawn as ABBA units of two")
    wf = w / ng
    # pair, units of two fingers ABBA ABBA .. in one row, a dummy at each end
    row = layout.create_cell("nmos", "SG13_dev", {"w": grid(2 * w), "l": grid(l), "ng": str(2 * ng)})
    width = max(shapes(row, layout, "Activ"), key=lambda b: b.area()).width()
    x0 = -width / 2
    s.cell.insert(db.DCellInstArray(row.cell_index(), db.DCplxTrans(1.0, 0, False, x0, 0)))
    strips = sorted({round(x0 + b.center().x, 3) for b in shapes(row, layout, "Metal1")})
    polys = sorted({(x0 + b.left, x0 + b.right) for b in shapes(row, layout, "GatPoly")})
    if wf < 1.3:
        raise SystemExit(f"M1p fingers of {wf:g} um leave no room for two output straps over the row")
    y_gp, y_gn = wf + 1.0, wf + 2.4             # gate straps, Metal2
    y_op, y_on = wf - 0.35, 0.35                # output straps over the row, Metal3
    for i in range(ng):
        a = "AB"[(i + 1) // 2 % 2] == "A"
        left, right = polys[2 * i][0], polys[2 * i + 1][1]
        middle = (left + right) / 2
        s.box("GatPoly", left, wf + 0.1, right, wf + 0.475)
        s.contacts(left + 0.07, wf + 0.245, right - 0.07, wf + 0.405)
        s.box("Metal1", left, wf + 0.2, right, wf + 0.6)
        strap = y_gp if a else y_gn
        s.line("Metal1", middle, wf + 0.4, middle, strap, 0.13)
        s.stack(middle, strap, "Metal1", "Metal2")
        drain, out = strips[2 * i + 1], y_op if a else y_on
        s.box("Metal1", drain - 0.13, out - 0.2, drain + 0.13, out + 0.2)
        s.box("Metal2", drain - 0.15, out - 0.25, drain + 0.15, out + 0.25)
        s.box("Via1", drain - 0.095, out - 0.095, drain + 0.095, out + 0.095)
        s.box("Via2", drain - 0.095, out - 0.095, drain + 0.095, out + 0.095)
    for c in strips[0::2]:
        s.box("Metal1", c - 0.08, -0.3, c + 0.08, 0)
    s.box("Metal1", strips[0] - 0.08, -0.8, strips[-1] + 0.08, -0.3)
    s.label("Metal1", 0, -0.55, "tail")
    dummy = width_of(layout, "nmos", wf, l, 1)
    left, right = x0 - 0.3 - dummy, -x0 + 0.3 + dummy
    for x in (left, -x0 + 0.3):
        s.mos("nmos", wf, l, 1, x, 0, dummy=True, down=-1.5)
    # substrate tie under the row, vss
    s.ptap(left, -1.5, right, -1.1)
    s.label("Metal1", left + 0.3, -1.3, "vss")
    # gate resistors over the dummies, each from its gate strap up to vb
    _, rw, rl, _, _ = same(parts, "RGp", "RGn")
    xg = left + dummy / 2 - rw / 2
    gn_low, gn_high = s.rppd(rw, rl, xg, y_gn + 0.28)
    gp_low, gp_high = s.rppd(rw, rl, -xg - rw, y_gp + 0.28)
    s.stack(*gn_low, "Metal1", "Metal2")
    s.stack(*gp_low, "Metal1", "Metal2")
    y_vb = gn_high[1] + 0.6
    s.line("Metal1", *gn_high, gn_high[0], y_vb)
    s.line("Metal1", *gp_high, gp_high[0], y_vb)
    s.stack(gn_high[0], y_vb, "Metal1", "Metal2")
    s.stack(gp_high[0], y_vb, "Metal1", "Metal2")
    s.line("Metal2", gn_high[0], y_vb, gp_high[0], y_vb)
    # coupling capacitors beside the row, out_p's Ccn on the left
    side = same(parts, "Ccp", "Ccn")[1]
    edge = left - 3.7
    yc = (y_on + y_gn) / 2 - side / 2
    top_n, bottom_n = s.capacitor(side, edge - side, yc, y_op, y_gn, right=True)
    top_p, bottom_p = s.capacitor(side, -edge, yc, y_on, y_gp, right=False)
    # straps, symmetric about the centre line
    s.line("Metal3", top_n[0], y_op, -x0, y_op, 0.12)
    s.line("Metal3", x0, y_on, top_p[0], y_on, 0.12)
    s.line("Metal2", bottom_n[0], y_gn, -x0, y_gn, 0.12)
    s.line("Metal2", x0, y_gp, bottom_p[0], y_gp, 0.12)
    s.stack(*top_n, "Metal3", "Metal5")
    s.stack(*top_p, "Metal3", "Metal5")
    s.stack(*bottom_n, "Metal2", "Metal5")
    s.stack(*bottom_p, "Metal2", "Metal5")
    s.label("Metal3", 0, y_op, "out_p")
    s.label("Metal3", 0, y_on, "out_n")
    s.label("Metal2", 0, y_gp, "gate_p")
    s.label("Metal2", 0, y_gn, "gate_n")
    tank(s, parts, edge - side, -edge + side, yc, side)
    # bias row above: RK, RA, RB and the replica in its own well
    base = y_vb + 2.6
    leads = [("vb", gn_high[0], y_vb, "Metal2")]
    x = xg + 1.5
    for name, a, b in (("RK", "irep", "vss"), ("RA", "vdd", "vb"), ("RB", "vb", "irep")):
        _, rw2, rl2, _, _ = parts[name]
        first, last, box = s.resistor(rw2, rl2, x, base + 1.0)
        leads += [(a, *first, "Metal1"), (b, *last, "Metal1")]
        x = box.right + 1.5
    _, mw, ml, mng, _ = parts["M2r"]
    found, walls, outer = s.pockets(x + 1.05, base + 3.3, [(mw, ml, mng)])
    replica = found[0]
    s.stack(replica["x"], replica["gate"], "Metal1", "Metal3")
    s.line("Metal3", replica["x"], replica["gate"], replica["x"], replica["drain"])
    leads += [("vdd", walls[0] - 0.6, replica["drain"], "Metal3"), ("irep", replica["x"], replica["tie"], "Metal1")]
    s.line("Metal3", walls[0] - 0.6, replica["drain"], walls[0], replica["drain"])
    s.ptap(outer.right + 1.0, base + 1.0, outer.right + 1.8, outer.top)
    leads.append(("vss", outer.right + 1.4, base + 1.3, "Metal1"))
    tracks = s.channel(leads, ["vb", "irep", "vdd", "vss"], base + 0.4)
    # vss down the centre line to the tie under the pair
    s.stack(0, -1.3, "Metal1", "Metal4")
    s.line("Metal4", 0, -1.3, 0, tracks["vss"], 0.2)
    s.line("Metal4", 0, tracks["vss"], x, tracks["vss"], 0.2)
    for net in ("irep", "vdd"):
        s.label("Metal4", next(x for name, x, *_ in leads if name == net), tracks[net], net)
    return s


def tank(s, parts, left, right, yc, side):
    """optional tank capacitors from out_p and out_n (top plate) to vss, outside the coupling pair,
    their top plates bridged on TopMetal1 to the coupling capacitors' and their bottom plates
    to the substrate tie under the pair"""
    extra = sorted(name for name, part in parts.items() if part[0] == "cap_cmim" and name not in ("Ccp", "Ccn"))
    pairs = [(name, name[:-1] + "n") for name in extra if name.endswith("p")]
    if len(extra) != 2 * len(pairs) or any(b not in extra for _, b in pairs):
        raise SystemExit(f"negm_pair: tank capacitors {extra} must come in pairs ending p and n")
    low = yc - 2.0
    for name_p, name_n in pairs:
        size = same(parts, name_p, name_n)[1]
        if parts[name_p][4] != ["out_p", "vss"] or parts[name_n][4] != ["out_n", "vss"]:
            raise SystemExit(f"negm_pair: {name_p} and {name_n} are drawn from out_p and out_n to vss")
        left, right = left - 3.0 - size, right + 3.0
        bridge = yc + min(size, side) / 2
        s.box("TopMetal1", left + size - 1.0, bridge - 1.0, left + size + 4.0, bridge + 1.0)
        s.box("TopMetal1", right - 4.0, bridge - 1.0, right + 1.0, bridge + 1.0)
        for x in (left, right):
            s.pcell("cmim", {"w": grid(size), "l": grid(size)}, x, yc)
            middle = x + size / 2
            s.box("Metal5", middle - 0.2, low, middle + 0.2, yc)
            s.stack(middle, low, "Metal2", "Metal5")
        s.line("Metal2", left + size / 2, low, right + size / 2, low)
        right += size
    if pairs:
        s.stack(0, low, "Metal1", "Metal2")
        s.line("Metal1", 0, low, 0, -1.3)


def ai_load(layout):
    parts = sizes("ai_load")
    s = Sheet(layout, "ai_load")
    _, w, l, ng, _ = same(parts, "M2p", "M2n")
    if ng % 2:
        raise SystemExit(f"M2p has {ng} fingers, an even count is split in halves for common centroid")
    half = (w / 2, l, ng // 2)
    d = width_of(layout, "nmos", w / ng, l, 1)
    pocket = 0.6 + d + 0.3 + width_of(layout, "nmos", *half) + 0.3 + d + 0.6
    x0 = -(4 * pocket + 3 * 1.05) / 2
    # followers A B B A in four isolated p-wells, drains and rings on vdd at mid height
    found, walls, outer = s.pockets(x0, 0, [half] * 4)
    top = found[0]["top"]
    y_op, y_on = -3.9, -6.1                         # output straps below, Metal3
    y_gp, y_gn = top + 2.5, top + 4.7               # gate straps above, Metal3
    for device, side in zip(found, "pnnp"):
        out, gate = (y_op, y_gp) if side == "p" else (y_on, y_gn)
        s.stack(device["x"], device["tie"], "Metal1", "Metal2")
        s.line("Metal2", device["x"], device["tie"], device["x"], out)
        s.stack(device["x"], out, "Metal2", "Metal3")
        s.stack(device["x"], device["gate"], "Metal1", "Metal2")
        s.line("Metal2", device["x"], device["gate"], device["x"], gate)
        s.stack(device["x"], gate, "Metal2", "Metal3")
    # gate-source capacitors beside the row, the p side's on the left
    side = same(parts, "Cxp", "Cxn")[1]
    edge = outer.left - 3.7
    yc = (y_on + y_gn) / 2 - side / 2
    gate_p, out_p = s.capacitor(side, edge - side, yc, y_gp, y_op, right=True)
    gate_n, out_n = s.capacitor(side, -edge, yc, y_gn, y_on, right=False)
    for pad in (gate_p, out_p, gate_n, out_n):
        s.stack(*pad, "Metal3", "Metal5")
    s.line("Metal3", gate_p[0], y_gp, found[3]["x"], y_gp, 0.12)
    s.line("Metal3", found[0]["x"], y_gn, gate_n[0], y_gn, 0.12)
    s.line("Metal3", out_p[0], y_op, found[3]["x"], y_op, 0.12)
    s.line("Metal3", found[0]["x"], y_on, out_n[0], y_on, 0.12)
    s.label("Metal3", 0, y_op, "out_p")
    s.label("Metal3", 0, y_on, "out_n")
    # Rtune: range-B units above the gate straps, range-A units above them, each block p n n p ..
    pitch = 1.4
    _, rw, ra, _, _ = same(parts, "RAp", "RAn")
    rb = same(parts, "RBp", "RBn")[2]
    kb, ka = max(2, 2 * int(-(-rb // 24))), max(2, 2 * int(-(-ra // 24)))
    if ka <= kb:
        raise SystemExit("RA must be drawn in more units than RB")
    y_b = y_gn + 3.9
    y_m = y_b - 3.1                                 # mid_p and mid_n, Metal2
    b = s.block(-(2 * kb - 1) * pitch / 2 - rw / 2, y_b, rw, rb / kb, kb, pitch)
    y_v = y_b + round(rb / kb / 0.005) * 0.005 + 3.2                       # vdd, Metal3
    y_a = y_v + 3.0
    xa = -(2 * ka - 1) * pitch / 2 - rw / 2
    a = s.block(xa, y_a, rw, ra / ka, ka, pitch)
    for x, strap in ((b["p"][1], y_gp), (b["n"][0], y_gn)):
        s.line("Metal1", x, y_b - 0.28, x, strap)
        s.stack(x, strap, "Metal1", "Metal3")
    xm, xo = outer.left - 0.2, outer.left - 0.9
    for x, y, end in ((b["p"][0], y_b, xo), (a["p"][0], y_a, xo), (b["n"][1], y_b, -xo), (a["n"][1], y_a, -xo)):
        s.line("Metal1", x, y - 0.28, x, y_m)
        s.stack(x, y_m, "Metal1", "Metal2")
        s.line("Metal2", x, y_m, end, y_m)
    for x in (a["p"][1], a["n"][0]):
        s.line("Metal1", x, y_a - 0.28, x, y_v)
        s.stack(x, y_v, "Metal1", "Metal3")
    s.line("Metal3", xm, y_v, -xm, y_v, 0.2)
    s.stack(0, found[0]["drain"], "Metal3", "Metal5")
    s.line("Metal5", 0, found[0]["drain"], 0, y_v, 0.2)
    s.stack(0, y_v, "Metal3", "Metal5")
    # tuning devices, bias and their capacitors on either side, nets on one channel
    order = ["vp", "rangeb", "vtune", "range", "en", "sv", "se", "vss", "vdd", ("ta_p", "ta_n"),
             ("tb_p", "tb_n"), ("mid_p", "mid_n"), ("g_p", "g_n")]
    leads = [("vdd", xm, y_v, "Metal3"), ("vdd", -xm, y_v, "Metal3")]
    rows = {}
    for sign, k in ((-1, "p"), (1, "n")):
        names = [f"MTA{k}", f"MS{k}", f"RTB{k}", f"RTA{k}"]
        if k == "p":
            names += ["MIp", "MIn", "MD", "MV", "RS", "ME"]
        rows[k] = (names, [f"CB{k}1", f"CA{k}2", f"CA{k}1"])
        leads.append((f"mid_{k}", sign * -xo, y_m, "Metal2"))
    x_start = -outer.left + 2.5
    top_channel = yc + side + 1.6 + 0.6 + (len(order) - 1) * 0.8
    for sign, k, strap in ((-1, "p", y_gp), (1, "n", y_gn)):
        leads += triode(s, parts, k, sign, y_m, strap, top_channel - 0.6 - 8 * 0.8)
    y_row = top_channel + 2.2
    y_caps = y_row + max(parts[name][1] / parts[name][3] for name in rows["p"][0] if name[0] == "M") + 4.0
    for sign, k in ((-1, "p"), (1, "n")):
        names, caps = rows[k]
        x = x_start
        for name in names:
            leads_here, width = device_at(s, parts, name, sign, x, y_row)
            leads += leads_here
            x += width + 0.8
        x = x_start
        taken = [lead[1] for lead in leads]
        for name in caps:
            _, cw, _, _, nets = parts[name]
            # clear of the leads that come down from the row above
            while True:
                left = sign * x if sign > 0 else -x - cw
                if all(abs(left + dx - other) > 0.7 for dx in (1.2, cw - 0.6) for other in taken):
                    break
                x += 0.35
            pad_t, pad_b = s.cap_down(cw, left, y_caps)
            leads += [(nets[0], *pad_t, "Metal5"), (nets[1], *pad_b, "Metal5")]
            x += cw + 2.6
    tracks = s.channel(leads, order, top_channel)
    for net in ("vdd", "vss", "vtune", "range", "en"):
        s.label("Metal4", next(x for name, x, *_ in leads if name == net), tracks[net], net)
    return s


def triode(s, parts, k, sign, y_m, strap, y_vdd):
    """MTB and CB2 of side k beside its follower-gate strap, above the mid line; returns the
    lead of tb to the channel"""
    _, w, l, ng, _ = parts[f"MTB{k}"]
    dev_w = width_of(s.layout, "pmos", w, l, ng)
    x = 5.5 - dev_w if sign > 0 else -5.5
    y = y_m + 1.1
    device = s.mos("pmos", w, l, ng, x, y)
    wide = (1.4, 0.5) if sign < 0 else (0.5, 1.4)
    s.box("NWell", x - wide[0], y - 0.9, x + dev_w + wide[1], device["top"] + 0.8)
    tie = x - 0.8 if sign < 0 else x + dev_w + 0.8
    s.box("Activ", tie - 0.2, y, tie + 0.2, device["top"])
    s.box("Metal1", tie - 0.2, y, tie + 0.2, device["top"])
    s.contacts(tie - 0.13, y + 0.07, tie + 0.13, device["top"] - 0.07)
    s.stack(tie, y_vdd, "Metal1", "Metal4")
    # source down to the mid line, drain and top plate down to the strap on Metal4
    source = device["x"]
    s.line("Metal1", source, y - 0.45, source, y_m)
    s.box("Via1", source - 0.095, y_m - 0.095, source + 0.095, y_m + 0.095)
    drop = sign * 7.4
    _, cw, _, _, _ = parts[f"CB{k}2"]
    left = -9.5 - cw if sign < 0 else 9.5
    top, bottom = s.capacitor(cw, left, y_m + 0.9, y_m + 1.7, y_m + 5.7, right=sign < 0)
    s.line("Metal2", drop, device["drain"], device["drains"][-1 if sign > 0 else 0], device["drain"], 0.2)
    s.stack(drop, device["drain"], "Metal2", "Metal4")
    s.stack(*top, "Metal4", "Metal5")
    s.line("Metal4", drop, device["drain"], drop, strap)
    s.stack(drop, strap, "Metal3", "Metal4")
    # tb on Metal2 from the gate and the bottom plate out to the channel
    s.line("Metal1", device["x"], device["top"] + 0.4, device["x"], bottom[1])
    s.box("Via1", device["x"] - 0.095, bottom[1] - 0.095, device["x"] + 0.095, bottom[1] + 0.095)
    s.stack(*bottom, "Metal2", "Metal5")
    out = sign * 17.6
    s.line("Metal2", out, bottom[1], device["x"], bottom[1])
    return [(f"tb_{k}", out, bottom[1], "Metal2")]


def device_at(s, parts, name, sign, x, y):
    """a MOS or rppd of the side rows at distance x from the centre line, sign -1 on the left;
    returns its leads and width"""
    model, w, l, ng, nets = parts[name]
    if model == "rppd":
        segments = 2 * int(-(-l // 48))
        width = (segments - 1) * 2.5 + 0.9
        left = sign * x if sign > 0 else -x - width
        first, last, _ = s.resistor(w, l, left + 0.2, y + 1.0, most=24)
        return [(nets[0], *first, "Metal1"), (nets[1], *last, "Metal1")], width
    kind = "pmos" if model == "sg13_lv_pmos" else "nmos"
    dev_w = width_of(s.layout, kind, w, l, ng)
    tie = nets[3] != nets[2]
    width = dev_w + 2.4 + (0.8 if tie else 0)
    left = sign * x if sign > 0 else -x - width
    device = s.mos(kind, w, l, ng, left + 1.2, y)
    # source bar out to the left, gate bar out to the right, a well or substrate tie below
    s.box("Metal1", left + 0.3, y - 0.6, left + 1.3, y - 0.3)
    s.box("Metal1", device["x"], device["top"] + 0.2, device["right"] + 0.9, device["top"] + 0.6)
    s.box("Activ", left + 0.3, y - 1.45, left + width - 0.3, y - 1.05)
    s.box("Metal1", left + 0.3, y - 1.45, left + width - 0.3, y - 1.05)
    s.contacts(left + 0.37, y - 1.38, left + width - 0.37, y - 1.12)
    if kind == "pmos":
        s.box("NWell", left, y - 1.8, left + width, device["top"] + 0.8)
    else:
        s.box("pSD", left + 0.2, y - 1.55, left + width - 0.2, y - 0.95)
    leads = [(nets[0], device["drains"][0], device["drain"], "Metal2"),
             (nets[1], device["right"] + 0.7, device["gate"], "Metal1")]
    if tie:
        leads += [(nets[2], left + 0.5, y - 0.45, "Metal1"), (nets[3], left + width - 0.5, y - 1.25, "Metal1")]
    else:
        s.box("Metal1", left + 0.3, y - 1.45, left + 0.7, y - 0.3)
        leads.append((nets[2], left + 0.5, y - 1.25, "Metal1"))
    return leads, width


if __name__ == "__main__":
    out = Path(os.environ.get("TUNKO_LAYOUT", ROOT / "build" / "layout"))
    out.mkdir(parents=True, exist_ok=True)
    for draw in [globals()[name] for name in sys.argv[1:]] or (ai_load, negm_pair):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = draw(layout)
        box = sheet.cell.dbbox()
        layout.write(str(out / f"{sheet.cell.name}.gds"))
        print(f"{sheet.cell.name}: {box.width():.1f} x {box.height():.1f} um")
