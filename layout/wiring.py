#!/usr/bin/env python3
# wiring capacitance of named nets in build/extracted/CELL.spice
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETS = {"ai_load": ("out_p", "out_n", "g_p", "g_n"),
        "negm_pair": ("out_p", "out_n", "gate_p", "gate_n")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class WiringError(Exception):
    pass


def value(text):
    """a SPICE number in SI units"""
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read(path):
    """(nets, capacitors) of the netlist, capacitors as (a, b, farads)"""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing, run signoff extract first")
    nets, caps, inside, closed = set(), [], False, False
    for line in statements(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise WiringError(f"{path}: .subckt without a name")
            inside = True
            nets.update(words[2:])
        elif head == ".ends":
            inside, closed = False, inside
        elif not inside or head.startswith("."):
            continue
        elif head.startswith("c"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) != 3:
                raise WiringError(f"{path}: capacitor {words[0]} has {len(fields)} fields, not 3")
            a, b, farads = fields[0], fields[1], value(fields[2])
            caps.append((a, b, farads))
            nets.update((a, b))
        elif head.startswith(("x", "r", "m")):
            nets.update(word for word in words[1:] if "=" not in word)
        else:
            raise WiringError(f"{path}: {words[0]} is no element that the reader knows")
    if not nets:
        raise WiringError(f"{path} holds no subcircuit")
    if not closed:
        raise WiringError(f"{path} ends inside its subcircuit, so it is cut short")
    return nets, caps


def wiring_ff(path, net):
    """the parasitic capacitance on net, in fF; devices are X lines and do not count"""
    nets, caps = read(path)
    if net not in nets:
        raise WiringError(f"{path} has no net {net}")
    return sum(farads for a, b, farads in caps if net in (a, b) and a != b) * 1e15


def main(argv):
    if argv:
        cell, names = argv[0], argv[1:] or NETS.get(argv[0], ())
        jobs = {cell: names}
    else:
        jobs = NETS
    for cell, names in jobs.items():
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        for net in names:
            print(f"{cell} {net} {wiring_ff(path, net):.2f} fF")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WiringError as error:
        sys.exit(f"wiring: {error}")
