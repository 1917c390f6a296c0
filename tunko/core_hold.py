"""core_hold: the core with its tail held at a few levels, range B.

One signoff command run for each corner (make core_hold). Each case finds the sustaining
tail current by small-signal analysis, then holds the tail at levels relative to it, upward
and downward, and reads the swing, frequency, tail current and common mode of each level.
At tt it also finds the sustaining point of the core with each block joined in turn.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

from model.bench import Bench
from tunko import measure
from tunko.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VTUNE = (0.2, 0.6, 1.0)
# tail levels over the sustaining current, upward then downward
UPWARD = (1.05, 1.12, 1.2, 1.3, 1.42, 1.56, 1.75, 2.0)
DOWNWARD = (1.75, 1.56, 1.42, 1.3, 1.2, 1.12, 1.05, 0.9)
DWELL = 180e-9
WINDOW = 60e-9
EDGE = 2e-9
# I0 of the corrected core, twice the 0.775 mA follower current at tt
I0 = 1.55e-3
IREP = 100e-6
TARGET = 0.35
SPAN = (0.15, 0.60)
MEAN_UP_TO = 0.45
DEAD = 0.01
# the tail grid of the small-signal search, and the vctl grid once tail_mirror is joined
TAILS = np.arange(0.05e-3, 2.401e-3, 0.05e-3)
VCTL = np.arange(0.30, 0.901, 0.02)
SWEEP = "ac dec 200 100meg 5g"

CORE = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vtune vtune 0 {vtune}
vrange range 0 {{vdd}}
xcore vdd 0 out_p out_n gate_p gate_n tail irep vtune range en core
"""

# the product's tail device, whose gate a diode unit sets so that, with its drain at the tail's
# low-passed level, it carries I_T over the ratio, so the tail's mean current is I_T while the
# unit stays in step with it, a copy with its gate at the diode's level for I0 and its drain at
# the tail's level gives the largest tail current; the clamps keep the diode's gate between 0 V
# and vdd, as the real mirror's is, and so keep the operating point off spurious solutions at
# kilovolts
IDEAL = """
.param itail=0.5m
irep irep 0 {irep}
ibleed_p out_p 0 {bleed}
ibleed_n out_n 0 {bleed}
vmt tail tail_d 0
xmt tail_d dg 0 0 sg13_lv_nmos {tail_size}
etl tl_in 0 tail 0 1
rtl tl_in tl 10k
ctl tl 0 1p
etd dd_in 0 tl 0 1
vdm dd_in dd 0
xmdt dd dg 0 0 sg13_lv_nmos {diode_size}
iset 0 dg {iset}
fdg dg 0 vdm 1
cdg dg 0 1p
rdg dg 0 1g
dclamp 0 dg dclamp
dclamp_top dg dg_top dclamp
vdg_top dg_top 0 {{vdd}}
.model dclamp d is=1e-15
idmax vdd dmax {imax}
xmdmax dmax dmax 0 0 sg13_lv_nmos {diode_size}
vmax tl_max tail_max 0
etm tl_max 0 tail 0 1
xmtmax tail_max dmax 0 0 sg13_lv_nmos {tail_size}
"""

JOINED = {
    "tail_mirror": """
iref_src 0 iref 20u
vctl vctl 0 0.5
vmt tail tail_m 0
xmirror vdd 0 iref en vctl tail_m out_p out_n irep ibias_loop ibias_buf tail_mirror
xwires_mirror 0 tail_m irep vctl wires_tail_mirror
""",
    "amp_loop": """
xloop vdd 0 en gate_p gate_n vctl_loop ibias_loop amp_loop
xwires_loop 0 gate_p gate_n vctl ibias_loop wires_amp_loop
""",
    "buffer": """
xbuffer vdd 0 en out_p out_n ibias_buf clk buffer
xdivider clk_div2 clk_div2_n clk clk_div2_n en vdd 0 sg13g2_dfrbp_1
xnext clk_div2_next clk_div2 vdd 0 sg13g2_inv_1
xwires_buffer 0 out_p out_n ibias_buf clk wires_buffer
""",
}
LOADS = ("schematic core", "extracted core", "tail_mirror", "amp_loop", "buffer")


def device_size(cell, name):
    """w, l and ng of a MOS in a leaf netlist from make netlist"""
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == f"x{name}".lower():
            params = dict(word.split("=", 1) for word in words if "=" in word)
            return " ".join(f"{key}={params[key]}" for key in ("w", "l", "ng"))
    raise MeasureError(f"{path} has no {name}")


def width(size):
    text = dict(word.split("=") for word in size.split())["w"]
    return float(text.rstrip("u"))


def ideal_tail(iset, bleed, imax):
    tail, diode = device_size("tail_mirror", "MT"), device_size("tail_mirror", "MDT")
    ratio = width(tail) / width(diode)
    return IDEAL.format(irep=IREP, bleed=bleed, tail_size=tail, diode_size=diode,
                        iset=iset(ratio), imax=imax / ratio)


def differential(name):
    return (f"let zr = real(v(out_p)-v(out_n))\nlet zi = imag(v(out_p)-v(out_n))\n"
            f"wrdata {name} zr zi")


PORT = "itest_p 0 out_p dc 0 ac 1\nitest_n out_n 0 dc 0 ac 1\n"


def onset_point(path):
    """frequency where the differential admittance turns from inductive to capacitive, and
    its conductance there"""
    data = measure.read_table(path)
    f, zr, zi = (data[name] for name in ("frequency", "zr", "zi"))
    y = 1.0 / (zr + 1j * zi)
    b = y.imag
    turns = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if turns.size == 0:
        return None, None
    k = turns[0]
    share = -b[k] / (b[k + 1] - b[k])
    return (float(f[k] + share * (f[k + 1] - f[k])),
            float(y.real[k] + share * (y.real[k + 1] - y.real[k])))


def sustaining(tails, points):
    """tail current and frequency where the conductance at the turn first falls through zero"""
    for k in range(len(tails) - 1):
        (f0, g0), (f1, g1) = points[k], points[k + 1]
        if None in (g0, g1):
            continue
        if g0 > 0 >= g1:
            share = g0 / (g0 - g1)
            return tails[k] + share * (tails[k + 1] - tails[k]), f0 + share * (f1 - f0)
    raise MeasureError("the conductance at the turn does not fall through zero on the grid")


def netlists(bench, schematic):
    if schematic:
        cells = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("ai_load", "negm_pair")]
    else:
        cells = [bench.netlist]
    return "".join(f".include {path}\n" for path in cells) + f".include {ROOT}/spice/core.spice\n"


def deck(bench, title, body, control, schematic=False):
    return (f"{title}\n.include {bench.header}\n{netlists(bench, schematic)}{body}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{control}\n.endc\n.end\n")


def ideal_onset(bench, name, vtune, schematic=False):
    body = (CORE.format(vtune=vtune) + PORT
            + ideal_tail(lambda ratio: "{itail/%g}" % ratio, f"{{({I0}-itail)/2}}", I0))
    control, outputs = [], []
    for k, itail in enumerate(TAILS):
        out = f"{name}_ac_{k}.txt"
        control += [f"alterparam itail={itail:.6g}", "reset", "op",
                    "let it = i(vmt)", f"echo \"tail_{k} $&it\" >> {name}_op.txt", SWEEP,
                    differential(out)]
        outputs.append(out)
    bench.simulate(f"{name}_ac", deck(bench, f"core_hold {name}", body, "\n".join(control),
                                      schematic), outputs + [f"{name}_op.txt"])
    return onset(bench, name, outputs, TAILS)


def joined_onset(bench, name, vtune, blocks):
    body = CORE.format(vtune=vtune) + PORT + "".join(JOINED[block] for block in blocks)
    control, outputs = [], []
    for k, level in enumerate(VCTL):
        out = f"{name}_ac_{k}.txt"
        control += [f"alter vctl dc={level:.4f}", "op",
                    "let it = i(vmt)", f"echo \"tail_{k} $&it\" >> {name}_op.txt", SWEEP,
                    differential(out)]
        outputs.append(out)
    text = (f"core_hold {name}\n.include {bench.header}\n.include {bench.netlist}\n"
            f".include {ROOT}/spice/core.spice\n"
            + "".join(f".include {ROOT}/spice/wires/{block}.spice\n" for block in blocks)
            + body + "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    bench.simulate(f"{name}_ac", text, outputs + [f"{name}_op.txt"])
    return onset(bench, name, outputs)


def held(tails, requested, tolerance=0.01):
    """the leading operating points whose tail current lies within tolerance of the one
    requested, those above being beyond what the tail device gives"""
    tails = np.asarray(tails, dtype=float)
    off = np.nonzero(np.abs(tails / np.asarray(requested[:tails.size]) - 1) > tolerance)[0]
    return tails[:off[0]] if off.size else tails


def onset(bench, name, outputs, requested=None):
    ops = bench.values(f"{name}_op.txt")
    tails = np.array([ops[f"tail_{k}"] for k in range(len(outputs))])
    points = [onset_point(bench.folder / out) for out in outputs]
    for out in outputs:
        (bench.folder / out).unlink()
    if requested is None:
        return sustaining(tails, points)
    given = held(tails, requested)
    try:
        return sustaining(given, points[:given.size])
    except MeasureError:
        if given.size == tails.size:
            raise
        raise MeasureError(f"{name}: the tail device gives no more than "
                           f"{given[-1] * 1e3 if given.size else 0:.3g} mA, "
                           "and the core does not sustain below it") from None


def staircase(levels, value):
    """pwl points holding value(level) for DWELL at each level"""
    points, t = [], 0.0
    for level in levels:
        points += [f"{t + (EDGE if t else 0):.4g} {value(level):.6g}", f"{t + DWELL:.4g} {value(level):.6g}"]
        t += DWELL
    return "pwl(" + " ".join(points) + ")", t


def start_hold(bench, name, vtune, i_sus):
    levels = UPWARD + DOWNWARD
    tails = [level * i_sus for level in levels]
    tail = device_size("tail_mirror", "MT")
    ratio = width(tail) / width(device_size("tail_mirror", "MDT"))
    iset, stop = staircase(tails, lambda i: i / ratio)
    bleed, _ = staircase(tails, lambda i: (I0 - i) / 2)
    body = (CORE.format(vtune=vtune) + ideal_tail(lambda _: iset, bleed, I0)
            + "inoise out_p out_n trrandom(2 50p 0 1.2u 0)\n")
    control = ("save v(out_p) v(out_n) v(tail) i(vmt) i(vmax)\n"
               f"tran 20p {stop:.4g} 0 20p\n"
               "let core = v(out_p)-v(out_n)\nlet cm = (v(out_p)+v(out_n))/2\n"
               "let itail = i(vmt)\nlet imax = i(vmax)\n"
               f"wrdata {name}_tran.txt core cm v(tail) itail imax")
    return bench.start(f"{name}_tran", deck(bench, f"core_hold {name} levels", body, control),
                       [f"{name}_tran.txt"]), tails


def level_figures(t, columns, begin, end):
    core = columns["core"]
    keep = (t >= begin) & (t <= end)
    data = measure.cycles(t[keep], core[keep], hysteresis=DEAD / 2)
    if data.start.size < measure.MIN_CYCLES or np.mean(data.pp) < DEAD:
        swing, freq = 0.0, None
    else:
        swing, freq = float(np.mean(data.pp)), float(np.mean(data.frequency))
    mean = {key: measure.time_mean(t, columns[key], begin, end) for key in ("cm", "v(tail)", "itail", "imax")}
    return {"swing": swing, "frequency": freq, "cm": mean["cm"], "tail_node": mean["v(tail)"],
            "tail_mean": mean["itail"], "tail_largest": mean["imax"]}


def at_swing(levels, key, swing):
    """a level quantity at a swing over the upward levels that grow, linear in the swing's
    square as the frequency pull is, reaching below the lowest level down to half its swing
    since the first level may already swing above 150 mVpp"""
    pairs = [(level["swing"], level[key]) for level in levels if level["swing"] > 0]
    for index, ((s0, y0), (s1, y1)) in enumerate(zip(pairs, pairs[1:])):
        low = s0 / 2 if index == 0 else s0
        if low <= swing <= s1 and s1 > s0 and None not in (y0, y1):
            return y0 + (swing ** 2 - s0 ** 2) / (s1 ** 2 - s0 ** 2) * (y1 - y0)
    return None


def compression(levels, target=TARGET):
    """tail at the target and the slope d ln(swing)/d ln(tail) there, from the swing's square
    taken as linear in the tail between the two levels that bracket the target"""
    pairs = [(level["tail"], level["swing"]) for level in levels if level["swing"] > 0]
    for (i0, s0), (i1, s1) in zip(pairs, pairs[1:]):
        if s0 <= target <= s1 and s1 > s0:
            rise = (s1 ** 2 - s0 ** 2) / (i1 - i0)
            tail = i0 + (target ** 2 - s0 ** 2) / rise
            return tail, tail * rise / (2 * target ** 2)
    return None, None


def hysteresis(upward, downward):
    """largest difference between the downward and the upward swing at one level, and whether
    the core still swings at the level below the sustaining one"""
    up = {round(level["level"], 3): level["swing"] for level in upward}
    worst = 0.0
    for level in downward:
        key = round(level["level"], 3)
        if key in up:
            worst = max(worst, abs(level["swing"] - up[key]) / max(up[key], 0.2 * TARGET))
    below = [level["swing"] for level in downward if level["level"] < 1.0]
    return worst, bool(below and below[-1] > DEAD)


def jumps(upward):
    """whether the swing's square leaps between two upward levels by more than three times the
    rise that the straight line through all growing levels gives"""
    pairs = [(level["tail"], level["swing"] ** 2) for level in upward if level["swing"] > 0]
    if len(pairs) < 3:
        return True
    x, y = np.array(pairs).T
    slope = np.polyfit(x, y, 1)[0]
    return bool(np.any(np.diff(y) > 3 * slope * np.diff(x)))


def case_figures(levels, i_sus, f_sus):
    upward, downward = levels[:len(UPWARD)], levels[len(UPWARD):]
    tail, slope = compression(upward)
    f_low, f_high = at_swing(upward, "frequency", SPAN[0]), at_swing(upward, "frequency", SPAN[1])
    spread, dead_below = hysteresis(upward, downward)
    mean_ratio = [level["tail_mean"] / level["tail"] for level in upward
                  if 0 < level["swing"] <= MEAN_UP_TO]
    figures = {
        "i_sus_ma": i_sus * 1e3, "f_sus_ghz": f_sus * 1e-9,
        "i_target_ma": None if tail is None else tail * 1e3,
        "ratio": None if tail is None else tail / i_sus,
        "slope": slope,
        "jump": jumps(upward), "hysteresis_pct": 100 * spread, "swings_below": dead_below,
        "f_change_pct": (None if None in (f_low, f_high) else 100 * abs(f_high / f_low - 1)),
        "mean_tail_pct": (None if not mean_ratio else 100 * max(abs(r - 1) for r in mean_ratio)),
        "cm_v": at_swing(upward, "cm", TARGET),
        "tail_node_v": at_swing(upward, "tail_node", TARGET),
        "tail_largest_ma": None if at_swing(upward, "tail_largest", TARGET) is None
        else at_swing(upward, "tail_largest", TARGET) * 1e3,
    }
    return figures


def hold_case(bench, name, vtune, i_sus, f_sus, run, tails):
    bench.finish(run)
    path = bench.folder / f"{name}_tran.txt"
    columns = measure.read_table(path, ["core", "cm", "v(tail)", "itail", "imax"])
    t = columns.pop("time")
    path.unlink()
    levels = []
    for index, (level, tail) in enumerate(zip(UPWARD + DOWNWARD, tails)):
        end = (index + 1) * DWELL
        figures = level_figures(t, columns, end - WINDOW, end)
        levels.append({"level": level, "tail": tail, **figures})
    figures = case_figures(levels, i_sus, f_sus)
    figures["levels"] = levels
    return figures


def main(vtunes=VTUNE, loads_only=False):
    bench = Bench()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    results = {"corner": corner, "cases": {}, "loads": {}}
    onsets = {}
    for vtune in vtunes:
        onsets[vtune] = ideal_onset(bench, f"v{vtune:g}", vtune)
    runs = {} if loads_only else {vtune: start_hold(bench, f"v{vtune:g}", vtune, onsets[vtune][0])
                                  for vtune in vtunes}
    if (corner == "tt" and vtunes == VTUNE) or loads_only:
        for vtune in dict.fromkeys((vtunes[0], vtunes[-1])):
            loads = {}
            loads["schematic core"] = ideal_onset(bench, f"sch_v{vtune:g}", vtune, schematic=True)
            loads["extracted core"] = onsets[vtune]
            for count in range(1, 4):
                blocks = list(JOINED)[:count]
                loads[blocks[-1]] = joined_onset(bench, f"{blocks[-1]}_v{vtune:g}", vtune, blocks)
            results["loads"][f"{vtune:g}"] = {key: {"i_sus_ma": i * 1e3, "f_sus_ghz": f * 1e-9}
                                             for key, (i, f) in loads.items()}
    for vtune in runs:
        run, tails = runs[vtune]
        results["cases"][f"{vtune:g}"] = hold_case(bench, f"v{vtune:g}", vtune, *onsets[vtune],
                                                   run, tails)
    (bench.folder / "core_hold.json").write_text(json.dumps(results, indent=1))
    for vtune, figures in results["cases"].items():
        for key, value in figures.items():
            if isinstance(value, bool):
                value = int(value)
            if key != "levels":
                print(f"v{vtune}_{key} = {value}")
    for vtune, loads in results["loads"].items():
        for load, figures in loads.items():
            print(f"load v{vtune} {load}: {figures['f_sus_ghz']:.4f} GHz, "
                  f"{figures['i_sus_ma']:.4f} mA")


COLUMNS = (("corner", None, "{}"), ("vtune", None, "{}"), ("I_sus mA", "i_sus_ma", "{:.3f}"),
           ("f_sus GHz", "f_sus_ghz", "{:.3f}"), ("I_350 mA", "i_target_ma", "{:.3f}"),
           ("ratio", "ratio", "{:.2f}"), ("slope", "slope", "{:.2f}"), ("jump", "jump", "{}"),
           ("hyst %", "hysteresis_pct", "{:.1f}"), ("df %", "f_change_pct", "{:.1f}"),
           ("mean %", "mean_tail_pct", "{:.1f}"), ("factor", "factor", "{:.2f}"),
           ("CM V", "cm_v", "{:.3f}"), ("tail V", "tail_node_v", "{:.3f}"),
           ("largest mA", "tail_largest_ma", "{:.3f}"))
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def rows(results):
    """table rows over the corners, with each case's tail at the target over tt's"""
    tt = results.get("tt")
    if tt is None:
        raise MeasureError("the table needs the tt run")
    table = []
    for corner in CORNERS:
        if corner not in results:
            continue
        for vtune, figures in results[corner]["cases"].items():
            base, own = tt["cases"][vtune]["i_target_ma"], figures["i_target_ma"]
            factor = None if None in (base, own) else own / base
            cells = []
            for title, key, form in COLUMNS:
                value = {"corner": corner, "vtune": vtune}.get(title, None)
                if key == "factor":
                    value = factor
                elif key is not None:
                    value = figures[key]
                cells.append("none" if value is None else form.format(value))
            table.append(cells)
    return table


def table(folder):
    paths = sorted(Path(folder).glob("spec/core_hold/*/core_hold.json"))
    if not paths:
        raise MeasureError(f"{folder} holds no core_hold.json")
    results = {}
    for path in paths:
        data = json.loads(path.read_text())
        results[data["corner"]] = data
    lines = [[title for title, _, _ in COLUMNS]] + rows(results)
    widths = [max(len(line[k]) for line in lines) for k in range(len(COLUMNS))]
    rule = "  ".join("=" * w for w in widths)
    text = [rule, "  ".join(c.ljust(w) for c, w in zip(lines[0], widths)), rule]
    text += ["  ".join(c.ljust(w) for c, w in zip(line, widths)) for line in lines[1:]]
    text.append(rule)
    for vtune, loads in results["tt"]["loads"].items():
        text.append(f"loads at tt, vtune {vtune} V")
        for load, figures in loads.items():
            text.append(f"  {load}: {figures['f_sus_ghz']:.4f} GHz, {figures['i_sus_ma']:.4f} mA")
    return "\n".join(text)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["table"]:
            print(table(sys.argv[2]))
        else:
            # study runs: "loads" for the load series alone, "--vtune X" for one case
            arguments = sys.argv[1:]
            vtunes = VTUNE
            if "--vtune" in arguments:
                vtunes = (float(arguments[arguments.index("--vtune") + 1]),)
            main(vtunes, "loads" in arguments)
    except (MeasureError, RuntimeError, OSError) as error:
        print(f"core_hold: {error}", file=sys.stderr)
        sys.exit(1)
