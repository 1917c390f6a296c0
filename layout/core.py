#!/usr/bin/env python3
# draws the oscillator core leaves ai_load and negm_pair with the kit's PCells, each device
# with the sizes and nets of the schematic's netlist in build/netlist
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["KLAYOUT_PATH"]) / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
PINS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
        "rppd": ("p", "m", "body"), "cap_cmim": ("top", "bottom")}


def um(value):
    """a SPICE length in um"""
    text = str(value).lower()
    for suffix in ("f", "p", "n", "u", "m"):
        if text.endswith(suffix):
            return float(text[:-1]) * SCALE[suffix]
    return float(text) * SCALE[""]


def grid(value):
    # a length as the PCells take it, on the 5 nm grid
    return f"{round(um(value) / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.params = name, model, params
        self.nets = dict(zip(PINS[model], nets))

    def __getattr__(self, pin):
        try:
            return self.__dict__["nets"][pin]
        except KeyError:
            raise AttributeError(pin) from None

    @property
    def size(self):
        """(w, l, fingers) of a MOS, (w, l) of a resistor or capacitor"""
        w, l = grid(self.params["w"]), grid(self.params["l"])
        if self.params.get("m", "1") != "1":
            raise SystemExit(f"{self.name}: m={self.params['m']} is not drawn, draw separate devices")
        if self.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return w, l, int(self.params.get("ng", "1"))
        return w, l


class Schematic:
    """the devices of a leaf's netlist from make netlist, each to be drawn exactly once"""

    def __init__(self, cell):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing, run make netlist first")
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        self.cell = cell
        self.devices = {}
        inside = False
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "xX":
                params = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                model = plain[-1]
                if model not in PINS:
                    raise SystemExit(f"{cell}: {words[0]} is a {model}, which the drawing does not know")
                self.devices[words[0][1:]] = Device(words[0][1:], model, plain[:-1], params)
        if not self.devices:
            raise SystemExit(f"{path} holds no devices of {cell}")
        self.drawn = set()

    def take(self, name):
        if name not in self.devices:
            raise SystemExit(f"{self.cell}: the schematic has no {name}")
        if name in self.drawn:
            raise SystemExit(f"{self.cell}: {name} is drawn twice")
        self.drawn.add(name)
        return self.devices[name]

    def rest(self, model):
        """the devices of a model not yet drawn, in the netlist's order"""
        return [self.take(name) for name, device in self.devices.items()
                if device.model == model and name not in self.drawn]

    def done(self):
        left = [name for name in self.devices if name not in self.drawn]
        if left:
            raise SystemExit(f"{self.cell}: the drawing places no {', '.join(left)}")


def pair(first, second):
    """one size for a matched pair, which must agree"""
    if first.size != second.size:
        raise SystemExit(f"{first.name} {first.size} and {second.name} {second.size} differ, "
                         "so they cannot be drawn as one matched pair")
    return first.size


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


def shapes(cell, layout, name):
    number, datatype = LAYERS[name]
    boxes = []
    found = cell.begin_shapes_rec(layout.layer(number, datatype))
    while not found.at_end():
        if not found.shape().is_text():
            boxes.append(found.shape().dbbox().transformed(found.dtrans()))
        found.next()
    return boxes


class Leaf(Sheet):
    """a leaf cell drawn as one row of devices over a channel of tracks, capacitors below

    Each terminal drops straight down on Metal3 to its net's track on Metal4. Capacitor
    plates rise on Metal5 to the same tracks."""

    TOP = -5.0      # channel top
    PITCH = 0.8     # track pitch

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.cursor = 0.0
        self.leads = []         # (net, x, y) on Metal3
        self.cap_leads = []     # (net, x, y) on Metal5

    # terminals
    def stack(self, x, y, lower, upper="Metal3"):
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for index in range(first, last):
            self.box(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def lead(self, net, x, y, metal):
        self.stack(x, y, metal)
        self.leads.append((net, round(x, 3), y))

    # devices
    def mos(self, kind, size, d=None, g=None, s=None, bulk=None, dummy=None, tie_down=-4.0):
        """a multi-finger MOS at the cursor; sources join below, gates above, drains on Metal2

        A dummy has all its terminals on Metal1 down to the tie at tie_down."""
        w, l, ng = size
        x = self.cursor + 1.25
        device = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, 0)))
        active = max(shapes(device, self.layout, "Activ"), key=lambda b: b.area())
        width, height = active.width(), active.height()
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(device, self.layout, "Metal1")})
        polys = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes(device, self.layout, "GatPoly")})
        centres = [x + (a + b) / 2 for a, b in strips]
        # gate bar, widened to hold a contact on a single short finger
        left, right = x + polys[0][0], x + polys[-1][1]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        self.box("GatPoly", left, height + 0.1, right, height + 0.475)
        self.contacts(left + 0.07, height + 0.245, right - 0.07, height + 0.405)
        if dummy:
            self.box("Metal1", x, tie_down, x + width, height + 0.45)
            self.cursor = x + width + 1.25
            return x, width, height
        self.box("Metal1", left, height + 0.2, x + width + 0.9, height + 0.45)
        self.lead(g, x + width + 0.7, height + 0.325, "Metal1")
        # sources
        for centre in centres[0::2]:
            self.box("Metal1", centre - 0.08, -0.6, centre + 0.08, 0)
        self.box("Metal1", x - 1.0, -0.6, centres[0::2][-1] + 0.08, -0.3)
        self.lead(s, x - 0.7, -0.45, "Metal1")
        # drains
        for centre in centres[1::2]:
            self.box("Metal1", centre - 0.13, 0, centre + 0.13, height)
            self.box("Metal2", centre - 0.13, 0, centre + 0.13, height)
            self.cuts("Via1", centre - 0.095, 0.1, centre + 0.095, height - 0.1, 0.19, 0.29)
        drains = centres[1::2]
        self.box("Metal2", drains[0] - 0.13, height / 2 - 0.2, drains[-1] + 0.13, height / 2 + 0.2)
        self.stack(drains[0], height / 2, "Metal2")
        self.leads.append((d, round(drains[0], 3), height / 2))
        right_edge = x + width + 1.25
        if kind == "pmos":
            # n-well tie below the sources, joined to them when the source is the bulk
            extra = 0.0 if s == bulk else 0.8
            self.box("NWell", x - 1.3, -1.8, x + width + 1.3 + extra, height + 0.8)
            tie = (x - 1.0, -1.45, x + width + 1.0 + extra, -1.05)
            self.box("Activ", *tie)
            self.box("Metal1", *tie)
            self.contacts(tie[0] + 0.07, tie[1] + 0.07, tie[2] - 0.07, tie[3] - 0.07)
            if s == bulk:
                self.box("Metal1", x - 1.0, -1.45, x - 0.6, -0.3)
            else:
                self.lead(bulk, x + width + 1.5, -1.25, "Metal1")
            right_edge += extra
        elif s == bulk:
            self.box("Metal1", x - 1.0, tie_down, x - 0.6, -0.3)
        self.cursor = right_edge
        return x, width, height

    def place(self, device):
        """a MOS or resistor of the schematic, each terminal to its own net"""
        if device.model == "rppd":
            return self.resistor(*device.size, device.p, device.m)
        if device.model == "cap_cmim":
            raise SystemExit(f"{device.name}: capacitors are placed in their own rows")
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        return self.mos(kind, device.size, device.d, device.g, device.s, bulk=device.b)

    @staticmethod
    def follower_nets(device):
        # a pocket's device has its bulk on its source
        if device.b != device.s:
            raise SystemExit(f"{device.name} has its bulk on {device.b}, not on its source {device.s}")
        return device.d, device.g, device.s

    def pockets(self, size, nets):
        """followers with their bulk on their source, one isolated p-well for each entry of nets

        Every pocket holds a dummy, the device and a dummy over a p-well tie on the source."""
        w, l, ng = size
        finger = (f"{um(w) / ng:g}u", l, 1)
        inner = []
        for d, g, s in nets:
            start = self.cursor
            self.cursor = start + 0.9 - 1.25
            self.mos("nmos", finger, dummy=True, tie_down=-1.45)
            _, _, height = self.mos("nmos", size, d, g, s, bulk=s, tie_down=-1.45)
            self.mos("nmos", finger, dummy=True, tie_down=-1.45)
            end = self.cursor - 1.25 + 0.9
            self.ptap(start + 0.8, -1.45, end - 0.8, -1.05)
            inner.append((start, end))
            self.cursor = end + 1.05
        walls = [right + 0.525 for (_, right) in inner[:-1]]
        x0, x1 = inner[0][0], inner[-1][1]
        self.isolated_well(x0, -2.25, x1, height + 0.8, walls)
        for x in [x0 - 0.525] + walls + [x1 + 0.525]:
            self.lead("vdd", x, -2.775, "Metal1")
        self.cursor = x1 + 1.05 + 0.4
        return x0, x1

    def resistor(self, w, length, p, m):
        """one rppd in an even number of serial segments, both ends at the bottom"""
        total = um(length)
        segments = max(2, 2 * int(-(-total // 50)))
        x = self.cursor + 1.25
        params = {"w": w, "l": grid(f"{total / segments}u"), "b": "0", "NumberOfSegments": segments,
                  "SegmentConnection": "Serial", "SegmentSpacing": "2u"}
        device = self.layout.create_cell("rppd", "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, 0)))
        ends = sorted(b.center().x for b in shapes(device, self.layout, "Metal1") if b.top < 0 and b.width() < 1)
        self.lead(p, x + ends[0], -0.28, "Metal1")
        self.lead(m, x + ends[-1], -0.28, "Metal1")
        self.cursor = x + device.dbbox().right + 1.25
        return x

    def interleaved(self, units, chains):
        """rppd units side by side, joined into chains on Metal2

        units lists the chains' units from left to right. chains maps a chain to its resistor,
        which its units divide equally, and to its link levels above and below, which keep the
        p and n links apart."""
        counts = {chain: units.count(chain) for chain in chains}
        unit = {chain: (resistor.size[0], grid(f"{um(resistor.size[1]) / counts[chain]}u"))
                for chain, (resistor, *_) in chains.items()}
        x0 = self.cursor + 1.25
        pitch = max(um(w) for w, _ in unit.values()) + 1.5
        tallest = max(um(l) for _, l in unit.values())
        places = {}
        for index, chain in enumerate(units):
            w, l = unit[chain]
            x = x0 + index * pitch
            device = self.layout.create_cell("rppd", "SG13_dev", {"w": w, "l": l, "b": "0"})
            self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, 0)))
            places.setdefault(chain, []).append((x + um(w) / 2, um(l)))
        for chain, (resistor, above, below, *ends) in chains.items():
            first, last = resistor.p, resistor.m
            members = places[chain]
            # a chain ends at the units' bottoms, or at their tops when asked
            top = ends == ["top"]
            for net, (xc, lc) in ((first, members[0]), (last, members[-1])):
                self.lead(net, xc, lc + 0.28 if top else -0.28, "Metal1")
            for index in range(len(members) - 1):
                (xa, la), (xb, lb) = members[index], members[index + 1]
                if (index % 2 == 0) != top:
                    y = tallest + 1.2 + 0.7 * above
                    for xc, lc in ((xa, la), (xb, lb)):
                        self.box("Metal1", xc - 0.23, lc + 0.13, xc + 0.23, y + 0.2)
                else:
                    y = -1.0 - 0.7 * below
                    for xc, _ in ((xa, la), (xb, lb)):
                        self.box("Metal1", xc - 0.23, y - 0.2, xc + 0.23, -0.13)
                self.box("Metal2", xa - 0.2, y - 0.2, xb + 0.2, y + 0.2)
                for xc in (xa, xb):
                    self.box("Via1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        self.cursor = x0 + (len(units) - 1) * pitch + um(unit[units[-1]][0]) + 1.25

    def gap(self, width):
        self.cursor += width

    # capacitors
    def capacitor(self, size, top, bottom, x, row, mirror=False, flip=False):
        """a cap_cmim whose leads leave from the edge at row; x is its left MIM edge

        The top plate's tab and the bottom plate's lead face up, or down when flipped."""
        w, l = um(size[0]), um(size[1])
        sign = -1 if flip else 1
        y = row + 2.8 if flip else row - 2.8 - l
        device = self.layout.create_cell("cmim", "SG13_dev", {"w": size[0], "l": size[1]})
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(1.0, 0, False, x, y)))
        # the PCell insets its top plate by a varying amount, so the tab starts from the plate drawn
        plate = shapes(device, self.layout, "TopMetal1")[0].moved(x, y)
        edge = y if flip else y + l
        inner = plate.bottom if flip else plate.top
        tab = (plate.left, plate.left + 2.0) if mirror else (plate.right - 2.0, plate.right)
        middle = (tab[0] + tab[1]) / 2
        self.box("TopMetal1", tab[0], inner - sign * 1.0, tab[1], edge + sign * 2.8)
        self.box("Metal5", middle - 0.5, edge + sign * 1.6, middle + 0.5, edge + sign * 2.4)
        self.box("TopVia1", middle - 0.21, edge + sign * 2.0 - 0.21, middle + 0.21, edge + sign * 2.0 + 0.21)
        self.cap_leads.append((top, round(middle, 3), edge + sign * 2.0))
        bottom_lead = x + w - 0.4 if mirror else x + 0.4
        self.cap_leads.append((bottom, round(bottom_lead, 3), edge + sign * 0.4))
        return x + w

    # channel
    def finish(self, ports, order, upper=(), base=None):
        """tracks of order in the channel below the row, top down, and of upper in a channel
        from base up, above the row"""
        used = {net for net, *_ in self.leads + self.cap_leads}
        if used != set(order) | set(upper):
            raise SystemExit(f"{self.cell.name}: track order differs from the nets drawn: "
                             f"{sorted(used ^ (set(order) | set(upper)))}")
        tracks = {net: self.TOP - 0.6 - index * self.PITCH for index, net in enumerate(order)}
        tracks.update({net: base + 0.6 + index * self.PITCH for index, net in enumerate(upper)})
        order = list(order) + list(upper)
        spans = {}
        drawn = []
        # supplies and outputs carry the follower current, the rest is kept narrow
        half = {net: 0.2 if net in ("vdd", "vss", "out_p", "out_n") else 0.1 for net in order}
        # device leads on Metal3 and capacitor plates on Metal5, each down or up to its track
        for metal, via, leads in (("Metal3", "Via3", self.leads), ("Metal5", "Via4", self.cap_leads)):
            for net, x, y in leads:
                track = tracks[net]
                low, high = sorted((track, y))
                self.box(metal, x - half[net], low, x + half[net], high)
                self.box(metal, x - 0.2, track - 0.2, x + 0.2, track + 0.2)
                self.box(via, x - 0.095, track - 0.095, x + 0.095, track + 0.095)
                spans.setdefault(net, []).append(x)
                drawn.append((metal, net, x, low, high))
        # the tank and gate nets of a pair get tracks of one span, so that their loads match
        for net in list(spans):
            if net in ("out_p", "g_p", "gate_p") and net[:-2] + "_n" in spans:
                both = spans[net] + spans[net[:-2] + "_n"]
                spans[net] = spans[net] + [min(both), max(both)]
                spans[net[:-2] + "_n"] = spans[net[:-2] + "_n"] + [min(both), max(both)]
        for net, xs in spans.items():
            # a short narrow track keeps Metal4's least area
            xs.append(min(xs) + 0.6)
            left = min(xs) - 0.2
            if net in ports:
                self.label("Metal4", left + 0.3, tracks[net], net)
            self.box("Metal4", left, tracks[net] - half[net], max(xs) + 0.2, tracks[net] + half[net])
        # two wires of different nets on one metal must keep 0.25 um apart
        for index, (metal, net, x, y0, y1) in enumerate(drawn):
            for other, onet, ox, oy0, oy1 in drawn[index + 1:]:
                if metal == other and net != onet and abs(x - ox) < 0.65:
                    low, high = sorted((y0, y1))
                    olow, ohigh = sorted((oy0, oy1))
                    if low < ohigh + 0.65 and olow < high + 0.65:
                        raise SystemExit(f"{self.cell.name}: {metal} leads of {net} and {onet} meet near x {x}")
        return tracks

    def substrate_strip(self, x0, x1, both_ends=True):
        # one p+ tie along the whole row, within LU.b's 20 um of every n+ area outside a well
        self.ptap(x0 - 1.3, -4.3, x1 + 1.3, -3.9)
        self.lead("vss", x0 - 1.0, -4.1, "Metal1")
        if both_ends:
            self.lead("vss", x1 + 1.0, -4.1, "Metal1")


def halves(size):
    w, l, fingers = size
    if fingers % 2:
        raise SystemExit(f"{size} needs an even finger count to be split for common centroid")
    return grid(f"{um(w) / 2}u"), l, fingers // 2


def caps_about(leaf, centre, row, left, right):
    """capacitors mirrored about the centre line, listed from the centre outwards"""
    edge = centre - 3.0
    for cap in left:
        edge -= um(cap.size[0])
        leaf.capacitor(cap.size, cap.top, cap.bottom, edge, row, mirror=False)
        edge -= 3.0
    edge = centre + 3.0
    for cap in right:
        leaf.capacitor(cap.size, cap.top, cap.bottom, edge, row, mirror=True)
        edge += um(cap.size[0]) + 3.0


def caps_across(leaf, centre, below, above, lower, upper):
    """one side's capacitors under the lower channel and the other's, their mirror image, over
    the upper one, each row centred on the centre line"""
    width = sum(um(cap.size[0]) for cap in lower) + 3.0 * (len(lower) - 1)
    for row, caps, flip in ((below, lower, False), (above, upper, True)):
        edge = centre - width / 2
        for cap in caps:
            leaf.capacitor(cap.size, cap.top, cap.bottom, edge, row, flip=flip)
            edge += um(cap.size[0]) + 3.0


def channel_bottom(nets):
    # capacitors start below the last track
    return Leaf.TOP - 0.6 - (nets - 1) * Leaf.PITCH - 1.2


def ai_load(layout):
    parts = Schematic("ai_load")
    take = parts.take
    leaf = Leaf(layout, "ai_load")
    ports = ["vdd", "vss", "out_p", "out_n", "vtune", "range", "en"]
    # the two sides are drawn alike, so their devices must agree
    for name in ("MS", "MTA", "MTB", "RTA", "RTB"):
        pair(parts.devices[name + "p"], parts.devices[name + "n"])
    for name in ("MIn", "ME", "MV", "RS", "MIp", "MD", "RTAp", "RTBp", "MTAp", "MTBp", "MSp"):
        leaf.place(take(name))
    # the wide n-well of the pmos group grows its own nBuLay (NBL.b)
    leaf.gap(3.0)
    # followers A B | Rtune | B A, common centroid about the centre line
    follower_p, follower_n = take("M2p"), take("M2n")
    follower = halves(pair(follower_p, follower_n))
    a_side, b_side = leaf.follower_nets(follower_p), leaf.follower_nets(follower_n)
    leaf.pockets(follower, [a_side, b_side])
    leaf.gap(1.0)
    start = leaf.cursor
    # Rtune, range-A units interleaved, range-B units at the ends and centre
    rtune = {name: take(name) for name in ("RAp", "RAn", "RBp", "RBn")}
    pair(rtune["RAp"], rtune["RAn"])
    pair(rtune["RBp"], rtune["RBn"])
    # each place doubled while a range-A unit would be taller than 25 um, the longest segment of
    # the other resistors, since the n-side leads climb over the tallest device
    repeat = 1
    while um(rtune["RAp"].size[1]) / (4 * repeat) > 25.0:
        repeat *= 2
    pattern = ["RBp", "RAp", "RAn", "RAp", "RAn", "RBn", "RBn", "RAn", "RAp", "RAn", "RAp", "RBp"]
    leaf.interleaved(
        [chain for chain in pattern for _ in range(repeat)],
        {"RAp": (rtune["RAp"], 0, 0), "RBp": (rtune["RBp"], 1, 1),
         "RAn": (rtune["RAn"], 3, 2), "RBn": (rtune["RBn"], 4, 3, "top")})
    centre = (start + leaf.cursor) / 2
    leaf.gap(1.0)
    leaf.pockets(follower, [b_side, a_side])
    leaf.gap(3.0)
    for name in ("MSn", "MTBn", "MTAn", "RTBn", "RTAn"):
        leaf.place(take(name))
    leaf.substrate_strip(0.0, leaf.cursor)
    # p-side nets run below the row and n-side nets above it, so that no lead of one side
    # crosses a track of the other
    order = ["out_p", "g_p", "mid_p", "tb_p", "ta_p", "vdd", "vtune", "range", "en", "rangeb",
             "vp", "sv", "se", "vss"]
    upper = ["out_n", "g_n", "mid_n", "tb_n", "ta_n"]
    base = leaf.cell.dbbox().top + 1.0
    caps = {side: [take(f"{name}{side}{index}") for name, index in
                   (("CA", "1"), ("CA", "2"), ("Cx", ""), ("CB", "2"), ("CB", "1"))] for side in "pn"}
    for cap_p, cap_n in zip(caps["p"], caps["n"]):
        pair(cap_p, cap_n)
    caps_across(leaf, centre, channel_bottom(len(order)), base + 0.6 + (len(upper) - 1) * Leaf.PITCH + 1.2,
                caps["p"], caps["n"])
    parts.done()
    leaf.finish(ports, order, upper, base)
    return leaf


def negm_pair(layout):
    parts = Schematic("negm_pair")
    take = parts.take
    leaf = Leaf(layout, "negm_pair")
    ports = ["vdd", "vss", "out_p", "out_n", "gate_p", "gate_n", "tail", "irep"]
    gate_p, gate_n = take("RGp"), take("RGn")
    pair(gate_p, gate_n)
    pair_p, pair_n = take("M1p"), take("M1n")
    coupling = [take("Ccp"), take("Ccn")]
    pair(*coupling)
    replica = take("M2r")
    # the bias resistors (the divider and any other) in the netlist's order, left of the replica
    for resistor in parts.rest("rppd"):
        leaf.place(resistor)
    leaf.gap(1.0)
    leaf.pockets(replica.size, [leaf.follower_nets(replica)])
    leaf.gap(1.0)
    leaf.place(gate_p)
    # pair, common centroid between dummies
    part = halves(pair(pair_p, pair_n))
    finger = (f"{um(part[0]) / part[2]:g}u", part[1], 1)
    start = leaf.cursor
    leaf.mos("nmos", finger, dummy=True)
    for device in (pair_p, pair_n, pair_n, pair_p):
        if device.b != "vss":
            raise SystemExit(f"negm_pair: {device.name} has its bulk on {device.b}, drawn on vss")
        leaf.mos("nmos", part, device.d, device.g, device.s, bulk="vss")
    leaf.mos("nmos", finger, dummy=True)
    centre = (start + leaf.cursor) / 2
    leaf.place(gate_n)
    # vss is tied at the left end only, so that its track, like vdd's, stops short of the gates'
    leaf.substrate_strip(0.0, leaf.cursor, both_ends=False)
    # each output two tracks from the gate it drives, the tail between the gates, the bias
    # nets beyond out_n, where they meet it only left of the pair
    order = ["out_p", "vss", "gate_n", "tail", "gate_p", "vdd", "out_n", "irep", "vb"]
    # any other capacitor (a bias decoupling) goes on the left, beyond the coupling pair
    caps_about(leaf, centre, channel_bottom(len(order)), [coupling[0]] + parts.rest("cap_cmim"), [coupling[1]])
    parts.done()
    leaf.finish(ports, order)
    return leaf


if __name__ == "__main__":
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    for draw in (ai_load, negm_pair):
        layout = db.Layout()
        layout.dbu = 0.001
        leaf = draw(layout)
        box = leaf.cell.dbbox()
        layout.write(str(out / f"{leaf.cell.name}.gds"))
        print(f"{leaf.cell.name}: {box.width():.1f} x {box.height():.1f} um")
