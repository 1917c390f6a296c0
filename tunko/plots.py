import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from tunko import measure, post
from tunko.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "tunko"
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "tunko.limits.toml"

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
COLORS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
          "fast_cold": "tab:green", "fast_hot": "tab:red"}
RANGES = (("tune_a", "range A"), ("tune_b", "range B"))
MODEL_COLUMNS = ["range", "vtune", "f_full_ghz", "f_closed_ghz"]
SAMPLE = re.compile(r"tt_sample_(\d+)")
FIGURE = re.compile(r"(\w+) = (\S+)$")


class PlotError(ValueError):
    """A plot has no input, or an input cannot be read."""


def read_figures(path):
    """Figures of a post.log as a dict from name to value.

    The post script's own messages (post BENCH: ...) are skipped, and any
    other line that is not name = number is an error.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("post "):
            continue
        match = FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise PlotError(f"{path}: line {number} is not name = number: {line[:60]!r}")
        if match.group(1) in values:
            raise PlotError(f"{path}: line {number} repeats {match.group(1)}")
        values[match.group(1)] = value
    return values


def figures(folder, bench, corner):
    """The figures of one run, or None when the run left no post.log."""
    path = Path(folder) / "spec" / bench / corner / "post.log"
    return read_figures(path) if path.exists() else None


def points(values, pattern, count=len(post.VTUNE)):
    """The figures pattern.format(0) to pattern.format(count - 1), NaN where missing."""
    if values is None:
        return np.full(count, np.nan)
    return np.array([values.get(pattern.format(point), np.nan) for point in range(count)])


def samples(folder, bench):
    """Figures of each mismatch sample of a bench, in sample order.

    signoff runs sample N of a bench at tt in spec/BENCH/tt_sample_N.
    """
    found = {}
    for path in (Path(folder) / "spec" / bench).glob("tt_sample_*"):
        match = SAMPLE.fullmatch(path.name)
        if match:
            found[int(match.group(1))] = figures(folder, bench, path.name)
    return dict(sorted(found.items()))


def limits(path=LIMITS):
    """min and max of each row of the specification's table."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def read_model(path):
    """The model's curve of one corner as (range, vtune, full, closed) arrays."""
    table = measure.read_table(path, MODEL_COLUMNS)
    ranges = table["range"]
    if not np.all(np.isin(ranges, (0, 1))):
        raise PlotError(f"{path}: range must be 0 (A) or 1 (B)")
    return ranges.astype(int), table["vtune"], table["f_full_ghz"], table["f_closed_ghz"]


def below(axes):
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)


def absent_entry(axes, text):
    axes.plot([], [], " ", label=textwrap.fill(text, 30))


def corner_label(corner, values):
    absent = [f"{vtune:g}" for vtune, value in zip(post.VTUNE, values) if np.isnan(value)]
    return corner if not absent else f"{corner}, none at {', '.join(absent)} V"


def per_corner_plot(folder, pattern, unit, ylabel, bounds):
    """One panel per range, one line per corner, from tune_a and tune_b's figures."""
    figure, panels = plt.subplots(1, 2, figsize=(8, 4.6))
    missing, drawn = [], 0
    for axes, (bench, title) in zip(panels, RANGES):
        absent = []
        for corner in CORNERS:
            values = points(figures(folder, bench, corner), pattern)
            if np.all(np.isnan(values)):
                absent.append(corner)
                continue
            drawn += 1
            axes.plot(post.VTUNE, values, "o-", color=COLORS[corner], markersize=4,
                      label=corner_label(corner, values))
        values, text = bounds(bench)
        for number, value in enumerate(values):
            axes.plot([post.VTUNE[0], post.VTUNE[-1]], [value, value], "--", color="gray",
                      linewidth=1, label=None if number else text)
        if absent:
            absent_entry(axes, "no figure at " + ", ".join(absent))
            missing.append(f"{bench} at {', '.join(absent)}")
        axes.set_title(f"{title} ({bench})", fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.set_ylabel(f"{ylabel} ({unit})")
        axes.grid(alpha=0.3)
        below(axes)
    if not drawn:
        plt.close(figure)
        raise PlotError("neither tune_a nor tune_b gives a figure at any corner")
    return figure, missing


def tuning(folder, spec):
    def bounds(bench):
        letter = bench[-1]
        low, high = spec[f"range_{letter}_low"][1], spec[f"range_{letter}_high"][0]
        return (low, high), f"range ends, {low:.2f} and {high:.2f} GHz"
    return per_corner_plot(folder, "f_{}_ghz", "GHz", "core frequency", bounds)


def amplitude(folder, spec):
    def bounds(bench):
        letter = bench[-1]
        low, high = spec[f"amplitude_{letter}_min"][0], spec[f"amplitude_{letter}_max"][1]
        return (low, high), f"limits, {low:g} and {high:g} mVpp"
    figure, missing = per_corner_plot(folder, "amp_{}_mvpp", "mVpp",
                                      "differential core amplitude", bounds)
    for axes in figure.axes:
        axes.set_ylim(0, 550)
    return figure, missing


STARTUP_POINT = 1


def startup(folder, spec):
    path = Path(folder) / "spec" / "startup" / "tt" / f"startup_{STARTUP_POINT}.txt"
    if not path.exists():
        raise PlotError(f"{path} not found")
    data = measure.read_table(path, ["core", "v(xdut.vctl)"])
    t = 1e9 * data["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, data["core"], color="black", linewidth=0.4, label="out_p - out_n, tt")
    bottom.plot(t, data["v(xdut.vctl)"], color="tab:blue", linewidth=1, label="vctl, tt")
    edges = ((post.EN_ON, "en rises", "left"), (post.EN_OFF, "en falls ", "right"),
             (post.EN_AGAIN, " en rises", "left"))
    for axes in (top, bottom):
        for when, _, _ in edges:
            axes.axvline(1e9 * when, color="gray", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    for when, text, side in edges:
        top.annotate(text, (1e9 * when, 1.0), xycoords=("data", "axes fraction"),
                     fontsize=7, ha=side, va="top", color="gray")
    top.set_ylabel("out_p - out_n (V)")
    bottom.set_ylabel("vctl (V)")
    bottom.set_xlabel("time (ns)")
    values = figures(folder, "startup", "tt") or {}
    settles = []
    for name, text in (("first", "first start"), ("restart", "restart")):
        settle = values.get(f"{name}_{STARTUP_POINT}_ns")
        settles.append(f"{text} settles {settle:.4g} ns after en" if settle is not None
                       else f"{text}, post.log gives no settle time")
    top.set_title(f"start-up, range B, vtune {post.STARTUP_VTUNE[STARTUP_POINT]:g} V, tt\n"
                  + ", ".join(settles), fontsize=9)
    missing = [] if values else ["startup's post.log at tt"]
    return figure, missing


def duty(folder, spec):
    runs = samples(folder, "duty")
    if not runs:
        raise PlotError("no sample of duty in the run")
    figure, axes = plt.subplots(figsize=(8, 3.4))
    missing = [f"sample {number}" for number, values in runs.items() if not values]
    drawn = 0
    for name, text, marker, color in (("duty_a_pct", "range A, vtune 0.2 V", "o", "tab:blue"),
                                      ("duty_b_pct", "range B, vtune 1.0 V", "s", "tab:red")):
        numbers = [n for n, values in runs.items() if values and name in values]
        missing += [f"{name} of sample {n}" for n, values in runs.items()
                    if values and name not in values]
        drawn += len(numbers)
        axes.plot(numbers, [runs[n][name] for n in numbers], marker, color=color,
                  markersize=4, linestyle="none", label=f"{text}, tt")
    if not drawn:
        plt.close(figure)
        raise PlotError("no sample gives a duty cycle")
    low, high = spec["duty_min"][0], spec["duty_max"][1]
    first, last = min(runs), max(runs)
    for number, value in enumerate((low, high)):
        axes.plot([first, last], [value, value], "--", color="gray", linewidth=1,
                  label=None if number else f"limits, {low:g} and {high:g} %")
    if missing:
        shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
        absent_entry(axes, f"no figure from {shown}")
    axes.set_ylim(low - 2, high + 2)
    axes.set_xlim(first - 0.5, last + 0.5)
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("clk duty cycle (%)")
    axes.set_title(f"duty cycle of clk over {len(runs)} mismatch samples at tt", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    return figure, missing


def model(folder, spec):
    figure, panels = plt.subplots(1, 2, figsize=(8, 4.8))
    missing, drawn = [], 0
    for level, (axes, (bench, title)) in enumerate(zip(panels, RANGES)):
        absent, untested = [], []
        for corner in CORNERS:
            path = Path(folder) / "spec" / "model" / corner / "model_curve.txt"
            if not path.exists():
                absent.append(corner)
                continue
            ranges, vtune, full, closed = read_model(path)
            keep = ranges == level
            if not keep.any():
                raise PlotError(f"{path}: no row of {title}")
            drawn += 1
            color = COLORS[corner]
            axes.plot(vtune[keep], full[keep], "-", color=color, label=corner, gid=f"{corner} model")
            axes.plot(vtune[keep], closed[keep], ":", color=color, gid=f"{corner} closed form")
            measured = points(figures(folder, bench, corner), "f_{}_ghz")
            if np.all(np.isnan(measured)):
                untested.append(corner)
            else:
                axes.plot(post.VTUNE, measured, "o", color=color, markersize=4,
                          gid=f"{corner} transistors")
        for style, text in (("-", "model"), (":", "closed form"), ("o", f"transistors ({bench})")):
            axes.plot([], [], style, color="gray", markersize=4, label=text)
        if absent:
            absent_entry(axes, "no model at " + ", ".join(absent))
            missing.append(f"model's {title} at {', '.join(absent)}")
        if untested:
            absent_entry(axes, f"no {bench} at " + ", ".join(untested))
            missing.append(f"{bench} at {', '.join(untested)}")
        axes.set_title(f"{title}, model against the transistors", fontsize=9)
        axes.set_xlabel("vtune (V)")
        axes.set_ylabel("core frequency (GHz)")
        axes.grid(alpha=0.3)
        below(axes)
    if not drawn:
        plt.close(figure)
        raise PlotError("no model_curve.txt at any corner")
    return figure, missing


PLOTS = {"tuning": tuning, "startup": startup, "amplitude": amplitude, "duty": duty, "model": model}


def make_plots(folder, out=DOC, names=PLOTS):
    """Write each plot as out/NAME.png; return the errors and the missing inputs."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise PlotError(f"{folder}: no spec folder, not a sign-off run")
    spec = limits()
    errors, missing = {}, {}
    for name in names:
        try:
            figure, missing[name] = PLOTS[name](folder, spec)
        except (PlotError, MeasureError) as error:
            errors[name] = str(error)
            continue
        figure.tight_layout()
        figure.savefig(Path(out) / f"{name}.png", dpi=100,
                       metadata={"Description": f"written by python3 -m tunko.plots from {folder.name}"})
        plt.close(figure)
    return errors, missing


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m tunko.plots [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) == 2 else RUN
    try:
        errors, missing = make_plots(folder)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in PLOTS:
        if name in missing:
            print(f"{name}: doc/{name}.png")
            for item in missing[name]:
                print(f"  no figure from {item}")
        else:
            print(f"{name}: not written, {errors[name]}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
