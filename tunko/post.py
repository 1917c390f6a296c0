import os
import sys
from pathlib import Path

import numpy as np

from tunko import measure
from tunko.measure import MeasureError

CORE = "core"


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def table(name, columns):
    return measure.read_table(run_folder() / name, columns)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def clocks(data, start, vdd):
    """Core, clk and clk_div2 frequencies after the settle."""
    t = data["time"]
    f_core = measure.frequency(t, data[CORE], start)
    f_clk = measure.frequency(t, data["v(clk)"] - vdd / 2, start)
    f_div2 = measure.frequency(t, data["v(clk_div2)"] - vdd / 2, start)
    return f_core, f_clk, f_div2


def function():
    vdd = supply()
    errors, amps = [], []
    for level, name in ((0, "a"), (1, "b")):
        data = table(f"function_{level}.txt", [CORE, "v(clk)", "v(clk_div2)"])
        start = measure.settle_time(data["time"], data[CORE])
        f_core, f_clk, f_div2 = clocks(data, start, vdd)
        errors.append(measure.ratio_error_pct(f_core, f_clk, f_div2))
        amps.append(measure.amplitude_pp(data["time"], data[CORE], start))
        report(f"f_{name}_ghz", f_core / 1e9)
        report(f"f_div2_{name}_ghz", f_div2 / 1e9)
        report(f"amp_{name}_mvpp", 1e3 * amps[-1])
        report(f"settle_{name}_ns", 1e9 * start)
    report("ratio_error_pct", measure.worst(errors, "max"))
    report("amp_min_mvpp", 1e3 * measure.worst(amps, "min"))
    report("amp_max_mvpp", 1e3 * measure.worst(amps, "max"))


def clock():
    vdd = supply()
    errors, rails = [], []
    for load in (0, 1):
        data = table(f"clock_{load}.txt", [CORE, "v(clk)", "v(clk_div2)"])
        t = data["time"]
        start = measure.settle_time(t, data[CORE])
        f_core = measure.frequency(t, data[CORE], start)
        f_clk = measure.frequency(t, data["v(clk)"] - vdd / 2, start)
        f_div2 = measure.clock_frequency(t, data["v(clk_div2)"], vdd / 2, start, hysteresis=vdd / 10)
        errors.append(measure.ratio_error_pct(f_core, f_clk, f_div2))
        core = measure.cycles(t, data[CORE], start)
        bounds = np.append(core.start, core.start[-1] + core.period[-1])
        rails.append(measure.rail_error_pct(t, data["v(clk)"], vdd, bounds))
        report(f"f_{load}_ghz", f_core / 1e9)
        report(f"f_div2_{load}_ghz", f_div2 / 1e9)
        report(f"ratio_{load}_pct", errors[-1])
        report(f"clk_rail_{load}_pct", rails[-1])
    report("ratio_error_pct", measure.worst(errors, "max"))
    report("clk_rail_pct", measure.worst(rails, "max"))


VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0)


def tune():
    vdd = supply()
    freq, amp, idd, follower, errors = [], [], [], [], []
    for point, vtune in enumerate(VTUNE):
        data = table(f"tune_{point}.txt", [CORE, "v(clk)", "v(clk_div2)", "idd", "ifollower"])
        t = data["time"]
        start = measure.settle_time(t, data[CORE])
        f_core, f_clk, f_div2 = clocks(data, start, vdd)
        errors.append(measure.ratio_error_pct(f_core, f_clk, f_div2))
        freq.append(f_core)
        amp.append(measure.amplitude_pp(t, data[CORE], start))
        keep = t >= start
        idd.append(np.mean(data["idd"][keep]))
        report(f"f_{point}_ghz", f_core / 1e9)
        report(f"amp_{point}_mvpp", 1e3 * amp[-1])
        report(f"idd_{point}_ma", 1e3 * idd[-1])
        if np.ptp(data["ifollower"][keep]) == 0:
            raise MeasureError(f"tune_{point}: the follower current is one value over the record, not a saved vector")
        follower.append(np.mean(data["ifollower"][keep]))
        report(f"ifollower_{point}_ma", 1e3 * follower[-1])
    report("f_low_ghz", measure.worst(freq, "min") / 1e9)
    report("f_high_ghz", measure.worst(freq, "max") / 1e9)
    report("amp_min_mvpp", 1e3 * measure.worst(amp, "min"))
    report("amp_max_mvpp", 1e3 * measure.worst(amp, "max"))
    report("idd_max_ma", 1e3 * measure.worst(idd, "max"))
    report("ratio_error_pct", measure.worst(errors, "max"))
    follower = np.asarray(follower)
    if not (np.all(np.isfinite(follower)) and follower.min() > 0):
        raise MeasureError("the follower current must be positive at every vtune point")
    report("ifollower_spread_pct", 100 * (follower.max() - follower.min()) / follower.mean())
    # a tuning curve that turns back has no gain ratio; the other figures stand
    try:
        report("kvco_ratio", measure.kvco_ratio(VTUNE, freq))
    except MeasureError as error:
        print(f"post tune: kvco_ratio not measured, {error}", file=sys.stderr)


def impedance(name):
    data = table(name, ["zr", "zi"])
    return data["frequency"], data["zr"] + 1j * data["zi"]


def at(frequency, values, f):
    if not frequency[0] <= f <= frequency[-1]:
        raise MeasureError(f"{f:.3g} Hz lies outside the ac sweep")
    return np.interp(f, frequency, values.real) + 1j * np.interp(f, frequency, values.imag)


def ai_ac():
    """Active inductor against the closed form R/w_T and the full form with C_g."""
    factor_errors = []
    for level, name, f_eval in ((0, "a", 0.45e9), (1, "b", 0.9e9)):
        frequency, z_half = impedance(f"ai_half_{level}.txt")
        _, z_diff = impedance(f"ai_diff_{level}.txt")
        _, z_follower = impedance(f"ai_follower_{level}.txt")
        _, z_gate = impedance(f"ai_gate_{level}.txt")
        w = 2 * np.pi * f_eval
        s = 1j * w
        y_follower = 1 / at(frequency, z_follower, f_eval)
        gm = (1 / z_follower[0]).real
        c = y_follower.imag / w
        r = 1 / (1 / z_gate[0]).real
        c_g = (1 / at(frequency, z_gate, f_eval)).imag / w - c
        w_t = gm / c
        measured = at(frequency, z_half, f_eval)
        differential = at(frequency, z_diff, f_eval)
        closed = 1 / gm + s * r / w_t
        full = 1 / ((gm + s * c) * (1 + s * r * c_g) / (1 + s * r * (c + c_g)))
        l_measured = measured.imag / w
        report(f"gm_{name}_ms", 1e3 * gm)
        report(f"c_{name}_ff", 1e15 * c)
        report(f"cg_over_c_{name}", c_g / c)
        report(f"rtune_{name}_kohm", r / 1e3)
        report(f"ft_{name}_ghz", w_t / (2 * np.pi * 1e9))
        report(f"l_half_{name}_nh", 1e9 * l_measured)
        report(f"l_closed_{name}_nh", 1e9 * r / w_t)
        report(f"closed_error_{name}_pct", 100 * (r / w_t / l_measured - 1))
        report(f"full_error_{name}_pct", 100 * abs(full - measured) / abs(measured))
        report(f"closed_diff_error_{name}_pct", 100 * (2 * r / w_t / (differential.imag / w) - 1))
        report(f"diff_to_half_{name}", (differential.imag / w) / l_measured)
        factor_errors.append(100 * abs((differential.imag / w) / (2 * l_measured) - 1))
    report("diff_to_half_error_pct", measure.worst(factor_errors, "max"))


EN_ON, EN_OFF, EN_AGAIN = 5.05e-9, 205e-9, 235.05e-9
GATE_AT = 20e-9
GATE_WINDOW = 2e-9
FINAL_WINDOW = 20e-9


def start_figures(t, core, gate, t_enable, name):
    """Settle time, the budget lines of the start and the gate level 20 ns after en."""
    settle = measure.start_time(t, core, t_enable)
    half, over = measure.start_profile(t, core, t_enable)
    early = measure.time_mean(t, gate, t_enable + GATE_AT - GATE_WINDOW / 2,
                              t_enable + GATE_AT + GATE_WINDOW / 2)
    final = measure.time_mean(t, gate, t[-1] - FINAL_WINDOW)
    report(f"{name}_ns", 1e9 * settle)
    report(f"{name}_half_ns", 1e9 * half)
    report(f"{name}_overshoot_pct", over)
    report(f"{name}_gate_20ns_v", early)
    report(f"{name}_gate_final_v", final)
    return 1e9 * settle, over, 1e3 * abs(early - final)


STARTUP_VTUNE = (0.2, 0.6, 1.0)


def startup():
    times, overshoots, gate_errors = [], [], []
    for point, vtune in enumerate(STARTUP_VTUNE):
        data = table(f"startup_{point}.txt", [CORE, "gate", "v(xdut.vctl)"])
        t = data["time"]
        for name, t_enable, keep in (("first", EN_ON, t < EN_OFF),
                                     ("restart", EN_AGAIN, t >= EN_AGAIN - 1e-9)):
            settle, over, gate_error = start_figures(t[keep], data[CORE][keep], data["gate"][keep],
                                                     t_enable, f"{name}_{point}")
            times.append(settle)
            overshoots.append(over)
            gate_errors.append(gate_error)
        report(f"vctl_start_{point}_v", measure.level_at(t, data["v(xdut.vctl)"], EN_ON))
    report("t_start_ns", measure.worst(times, "max"))
    report("overshoot_pct", measure.worst(overshoots, "max"))
    report("gate_error_mv", measure.worst(gate_errors, "max"))


def enable_time(t, en_drive, vdd):
    """en's drive crossing half of vdd, the only rising edge of the record."""
    edges = measure.crossings(t, en_drive, vdd / 2, "rise")
    if edges.size != 1:
        raise MeasureError(f"en rises {edges.size} times in the record, not once")
    return float(edges[0])


def powerup():
    """The state at en of both runs first, so that a start that never settles still leaves it."""
    vdd = supply()
    records = {}
    for settled, name in ((1, "settled"), (0, "powerup")):
        data = table(f"powerup_{settled}.txt", [CORE, "gate", "v(xdut.vctl)", "v(en_drive)", "detector"])
        t = data["time"]
        t_enable = enable_time(t, data["v(en_drive)"], vdd)
        report(f"vctl_{name}_v", measure.level_at(t, data["v(xdut.vctl)"], t_enable))
        report(f"detector_{name}_mv", 1e3 * measure.level_at(t, data["detector"], t_enable))
        records[name] = data, t_enable
    times = {}
    for name in ("powerup", "settled"):
        data, t_enable = records[name]
        times[name] = start_figures(data["time"], data[CORE], data["gate"], t_enable, name)[0]
    report("t_start_ns", times["powerup"])
    if times["settled"] <= 0:
        raise MeasureError("the start from a settled bias takes no time")
    report("start_ratio_pct", 100.0 * times["powerup"] / times["settled"])


def duty():
    vdd = supply()
    duties, amps = [], []
    for name in ("b", "a"):
        data = table(f"duty_{name}.txt", [CORE, "v(clk)"])
        t = data["time"]
        start = measure.settle_time(t, data[CORE])
        duties.append(measure.duty_cycle(t, data["v(clk)"], vdd / 2, start))
        amps.append(measure.amplitude_pp(t, data[CORE], start))
        report(f"duty_{name}_pct", duties[-1])
        report(f"amp_{name}_mvpp", 1e3 * amps[-1])
    report("duty_min_pct", measure.worst(duties, "min"))
    report("duty_max_pct", measure.worst(duties, "max"))
    report("amp_min_mvpp", 1e3 * measure.worst(amps, "min"))
    report("amp_max_mvpp", 1e3 * measure.worst(amps, "max"))


STEP = 250e-9


def amploop():
    overshoots, ripples = [], []
    for level, name in ((0, "a"), (1, "b")):
        data = table(f"amploop_{level}.txt", [CORE, "v(xdut.vctl)"])
        t, core = data["time"], data[CORE]
        before = t < STEP
        start = measure.settle_time(t[before], core[before])
        ripple, drift = measure.envelope_trend(t, core, start, STEP)
        ripples.append(ripple)
        report(f"drift_{name}_pct", drift)
        after = t >= STEP - 20e-9
        overshoots.append(measure.overshoot_pct(t[after], data["v(xdut.vctl)"][after], STEP))
        report(f"ripple_{name}_pct", ripples[-1])
        report(f"overshoot_{name}_pct", overshoots[-1])
    report("overshoot_pct", measure.worst(overshoots, "max"))
    report("ripple_pct", measure.worst(ripples, "max"))


BENCHES = {"ai_ac": ai_ac, "startup": startup, "powerup": powerup, "duty": duty, "amploop": amploop, "function": function, "clock": clock, "tune_a": tune, "tune_b": tune}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tunko.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
