import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import tunko_model as model
from tunko import measure
from tunko.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0)
MIDDLE = VTUNE.index(0.6)
RANGES = ("a", "b")
# the specification's span of each range seeds the first fit window
SPAN = {"a": (0.40e9, 0.50e9), "b": (0.80e9, 1.00e9)}
VCTL = (0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
SWEEP = "ac dec 100 100meg 4g"
WINDOW = 1.5
TARGET_PP = 0.35
OFFSET = 1e6
NOISE_TAIL = 0.9
# an rppd whose .noise lies outside this share of 4kTR is taken as noiseless or wrong
RPPD_NOISE = (0.9, 1.1)
# at slow_cold the swing dies once after the search and settles only after 250 ns
RECORD = "400n"


class SimulationError(RuntimeError):
    """An ngspice run failed or left an output missing."""


class Run(NamedTuple):
    name: str
    process: subprocess.Popen
    log: object
    outputs: list


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set") from None

    def deck(self, title, body, control):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n"
                ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                f"{control}\n.endc\n.end\n")

    def start(self, name, text, outputs):
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        return Run(name, process, log, outputs)

    def finish(self, run):
        name, outputs = run.name, run.outputs
        returncode = run.process.wait()
        run.log.close()
        log = self.folder / f"{name}.log"
        lines = log.read_text(errors="replace").splitlines()
        errors = [line.strip() for line in lines
                  if line.lower().lstrip().startswith(("error", "simulation interrupted"))
                  or "timestep too small" in line.lower() or "aborted" in line.lower()]
        missing = [output for output in outputs if not (self.folder / output).exists()]
        if returncode or errors or missing:
            reason = errors[0] if errors else (f"no {missing[0]}" if missing
                                               else f"exit {returncode}")
            raise SimulationError(f"{name}: {reason}, see {log}")

    def simulate(self, name, text, outputs):
        self.finish(self.start(name, text, outputs))

    def values(self, name):
        """Lines of 'name value' written by echo in a deck."""
        result = {}
        for line in (self.folder / name).read_text().splitlines():
            fields = line.split()
            try:
                result[fields[0]] = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{name}: unreadable line {line!r}") from None
            if len(fields) != 2 or not np.isfinite(result[fields[0]]):
                raise MeasureError(f"{name}: unreadable line {line!r}")
        return result


AI_LOAD = """
.param range_level=0 vtune_level=0.6 ihalf=0.775m at_out=1 gate_ground=1e-21 out_ground=1e-21
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vtune_level}
vrange range 0 {range_level*vdd}
xload vdd 0 out_p out_n vtune range en ai_load
* each follower at I0/2 from an ideal sink
isink_p out_p 0 {ihalf}
isink_n out_n 0 {ihalf}
* differential test currents at the outputs or at the gates, and the ac shorts
itest_p 0 out_p dc 0 ac {at_out}
itest_n out_n 0 dc 0 ac {at_out}
itest_gp 0 xload.g_p dc 0 ac {1-at_out}
itest_gn xload.g_n 0 dc 0 ac {1-at_out}
cgate_p xload.g_p vdd {gate_ground}
cgate_n xload.g_n vdd {gate_ground}
cout_p out_p 0 {out_ground}
cout_n out_n 0 {out_ground}
"""

REST = """
.include {root}/model/rest_of_tank.spice
.param vctl_level=0.5 vout=0.55 en_level=1 rctl=1m
vsupply vdd 0 {{vdd}}
ven en 0 {{en_level*vdd}}
iref_src 0 iref 20u
rref iref 0 1meg
* outputs held at ai_load's level through an ac-open path
vhold_p hold_p 0 {{vout}}
lhold_p hold_p out_p 1
vhold_n hold_n 0 {{vout}}
lhold_n hold_n out_n 1
vctl_src vctl_drive 0 {{vctl_level}}
rctl vctl_drive vctl {{rctl}}
itest_p 0 out_p dc 0 ac 1
itest_n out_n 0 dc 0 ac 1
xrest vdd 0 en iref vctl out_p out_n clk clk_div2 rest_of_tank
"""

DIFFERENTIAL = """let zr = real(v({p})-v({n}))
let zi = imag(v({p})-v({n}))
wrdata {name} zr zi"""

MIRROR = "@n.xrest.xmirror.{}.nsg13_lv_nmos[ids]"


def bias_levels(bench, vout, ihalf):
    """I0 of tail_mirror at each vctl level with the outputs held at vout, the start level
    of vctl with en low, and ai_load's output level at ihalf."""
    body = (REST.format(root=ROOT) + "\n.param range_level=0 vtune_level=0.6\n"
            "vtune vtune 0 {vtune_level}\nvrange range 0 {range_level*vdd}\n"
            "xload vdd 0 ao_p ao_n vtune range en ai_load\n"
            f"isink_p ao_p 0 {ihalf}\nisink_n ao_n 0 {ihalf}\n")
    control = [f"alterparam vout={vout}", "reset", "op",
               "let level = v(ao_p)", "echo \"vout $&level\" > bias.txt"]
    for index, vctl in enumerate(VCTL):
        control += [f"alterparam vctl_level={vctl}", "reset", "op",
                    f"let tail = {MIRROR.format('xmt')}",
                    f"let total = tail + {MIRROR.format('xmcbp')} + {MIRROR.format('xmcbn')}",
                    f"echo \"tail_{index} $&tail\" >> bias.txt",
                    f"echo \"i0_{index} $&total\" >> bias.txt"]
    control += ["alterparam en_level=0", "alterparam rctl=1e12", "reset", "op",
                "let start = v(vctl)", "echo \"vstart $&start\" >> bias.txt"]
    bench.simulate("bias", bench.deck("bias levels", body, "\n".join(control)), ["bias.txt"])
    values = bench.values("bias.txt")
    return (values["vout"], np.array([values[f"i0_{k}"] for k in range(len(VCTL))]),
            np.array([values[f"tail_{k}"] for k in range(len(VCTL))]), values["vstart"])


def inductor_runs(bench, ihalf):
    control, outputs = [f"alterparam ihalf={ihalf}"], []
    for level, name in enumerate(RANGES):
        control.append(f"alterparam range_level={level}")
        for point, vtune in enumerate(VTUNE):
            tag = f"{name}_{point}"
            control += [f"alterparam vtune_level={vtune}", "reset", SWEEP,
                        DIFFERENTIAL.format(p="out_p", n="out_n", name=f"port_{tag}.txt"),
                        "alterparam gate_ground=1", "reset", SWEEP,
                        DIFFERENTIAL.format(p="out_p", n="out_n", name=f"follower_{tag}.txt"),
                        "alterparam gate_ground=1e-21", "alterparam out_ground=1",
                        "alterparam at_out=0", "reset", SWEEP,
                        DIFFERENTIAL.format(p="xload.g_p", n="xload.g_n", name=f"gate_{tag}.txt"),
                        "alterparam out_ground=1e-21", "alterparam at_out=1"]
            outputs += [f"{run}_{tag}.txt" for run in ("port", "follower", "gate")]
    bench.simulate("inductor", bench.deck("ai_load alone", AI_LOAD, "\n".join(control)), outputs)


def rest_runs(bench, vout, levels):
    control, outputs = [f"alterparam vout={vout}"], []
    for index, vctl in enumerate(levels):
        control += [f"alterparam vctl_level={vctl}", "reset", SWEEP,
                    DIFFERENTIAL.format(p="out_p", n="out_n", name=f"rest_{index}.txt")]
        outputs.append(f"rest_{index}.txt")
    body = REST.format(root=ROOT)
    bench.simulate("rest", bench.deck("rest of the tank", body, "\n".join(control)), outputs)
    return [model.read_half_admittance(bench.folder / name) for name in outputs]


def fit(bench, name, point, window):
    tag = f"{name}_{point}"
    f, port = model.read_half_admittance(bench.folder / f"port_{tag}.txt")
    _, follower = model.read_half_admittance(bench.folder / f"follower_{tag}.txt")
    _, gate = model.read_half_admittance(bench.folder / f"gate_{tag}.txt")
    return model.fit_inductor(f, port, follower, gate, window)


def tuning_curves(bench, rest):
    """Fit and phase condition at every vtune point, the fit window then moved onto the
    model's own frequency."""
    curves = {}
    for name in RANGES:
        low, high = SPAN[name]
        rows = []
        for point in range(len(VTUNE)):
            window = (low / 2, 2 * high)
            for _ in range(3):
                inductor, error = fit(bench, name, point, window)
                operating = model.sustaining(inductor, rest)
                window = (operating.frequency / WINDOW, operating.frequency * WINDOW)
            rows.append((inductor, error, operating,
                         model.closed_form_frequency(inductor, operating.c_tank)))
        curves[name] = rows
    return curves


TANK = """
.include {root}/model/rest_of_tank.spice
.param vctl_level=0.5 vtune_level=0.6
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
iref_src 0 iref 20u
rref iref 0 1meg
vctl_src vctl 0 {{vctl_level}}
vtune vtune 0 {{vtune_level}}
vrange range 0 {{vdd}}
itest_p 0 out_p dc 0 ac 1
itest_n out_n 0 dc 0 ac 1
xload vdd 0 out_p out_n vtune range en ai_load
xrest vdd 0 en iref vctl out_p out_n clk clk_div2 rest_of_tank
"""

RPPD = """
iprobe 0 probe dc 0 ac 1
xprobe probe 0 0 rppd w=0.5u l=20u b=0
"""


def rppd_noise_ratio(bench):
    """.noise of one rppd over 4kT Re(Z), at 100 MHz."""
    control = ["ac lin 1 100meg 100meg", "let zr = real(v(probe))", "let zi = imag(v(probe))",
               "wrdata rppd_z.txt zr zi", "noise v(probe) iprobe lin 1 100meg 100meg",
               "setplot noise1", "wrdata rppd_noise.txt onoise_spectrum"]
    bench.simulate("rppd", bench.deck("rppd noise", RPPD, "\n".join(control)),
                   ["rppd_z.txt", "rppd_noise.txt"])
    z = measure.read_table(bench.folder / "rppd_z.txt", ["zr"])["zr"][0]
    density = measure.read_table(bench.folder / "rppd_noise.txt", ["onoise_spectrum"])
    s_v = density["onoise_spectrum"][0] ** 2
    return float(s_v / (4 * model.BOLTZMANN * bench.temperature * z))


def tank_noise(bench, vtune, vctl, f_guess):
    """Noise current density across the tank and its differential capacitance at the carrier,
    from .noise and ac of ai_load with the rest of the tank held below the sustaining tail."""
    low, high = f_guess / WINDOW, f_guess * WINDOW
    control = [f"alterparam vtune_level={vtune}", f"alterparam vctl_level={vctl}", "reset",
               f"ac lin 1201 {low:.6g} {high:.6g}",
               DIFFERENTIAL.format(p="out_p", n="out_n", name="tank_z.txt"),
               f"noise v(out_p,out_n) itest_p lin 1201 {low:.6g} {high:.6g}",
               "setplot noise1", "wrdata tank_noise.txt onoise_spectrum"]
    bench.simulate("tank", bench.deck("core noise", TANK.format(root=ROOT), "\n".join(control)),
                   ["tank_z.txt", "tank_noise.txt"])
    z = measure.read_table(bench.folder / "tank_z.txt", ["frequency", "zr", "zi"])
    density = measure.read_table(bench.folder / "tank_noise.txt", ["frequency", "onoise_spectrum"])
    f = z["frequency"]
    if density["frequency"].shape != f.shape or np.any(np.abs(density["frequency"] / f - 1) > 1e-6):
        raise MeasureError("the noise and ac sweeps of the tank do not share their frequencies")
    y_diff = 1 / (z["zr"] + 1j * z["zi"])
    s_i = density["onoise_spectrum"] ** 2 * np.abs(y_diff) ** 2

    def admittance(x):
        return np.interp(x, f, y_diff.real) + 1j * np.interp(x, f, y_diff.imag)

    carrier = model.phase_frequency(admittance, f[1], f[-2])
    if not admittance(carrier).real > 0:
        raise MeasureError("the tank of the noise run is not below its sustaining tail")
    c_diff = model.susceptance_slope(admittance, carrier) / 2
    return float(np.interp(carrier, f, s_i)), c_diff, carrier


TRANSIENT = """
.include {root}/spice/tunko.spice
.include {root}/benches/drive.inc
.param range_level={level} vtune_level=0.6
vtune_src vtune_drive 0 {{vtune_level}}
rtune vtune_drive vtune 10k
vrange range_drive 0 {{range_level*vdd}}
rrange range_drive range 1k
"""


def start_transients(bench):
    """Both ranges' transients, each an ngspice run of its own, started beside the block runs."""
    runs = []
    for level, name in enumerate(RANGES):
        control = ["save v(xdut.out_p) v(xdut.out_n)", f"tran 20p {RECORD} 0 20p",
                   "let core = v(xdut.out_p)-v(xdut.out_n)", f"wrdata tran_{name}.txt core"]
        text = bench.deck(f"whole circuit at mid-vtune, range {name.upper()}",
                          TRANSIENT.format(root=ROOT, level=level), "\n".join(control))
        runs.append(bench.start(f"transient_{name}", text, [f"tran_{name}.txt"]))
    return runs


def transistor_frequency(bench, name):
    """Mean frequency over the stretch at the record's end in which every cycle holds
    within 0.1 % of the last 20 cycles' mean, frequency alone."""
    data = measure.read_table(bench.folder / f"tran_{name}.txt", ["time", "core"])
    t, core = data["time"], data["core"]
    start = measure.settle_time(t, core, amp_tol=np.inf, freq_tol=1e-3, hold=20)
    return measure.frequency(t, core, start), start


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def note(text):
    print(f"model: {text}", file=sys.stderr)


def interpolate_vctl(tail, tails, levels):
    order = np.argsort(tails)
    return float(np.interp(tail, tails[order], np.asarray(levels)[order]))


def run(bench, transients):

    # follower current and output level, iterated between the two halves
    vout, ihalf = 0.55, 0.775e-3
    for _ in range(2):
        vout_next, i0, tails, vstart = bias_levels(bench, vout, ihalf)
        middle = float(np.interp(0.5, VCTL, i0))
        ihalf, vout = middle / 2, vout_next
    report("i0_ma", 1e3 * 2 * ihalf)
    report("vout_v", vout)
    report("vstart_v", vstart)

    inductor_runs(bench, ihalf)
    levels = list(VCTL) + [vstart]
    sweeps = rest_runs(bench, vout, levels)
    f = sweeps[0][0]
    rest = model.RestOfTank(f, [y for _, y in sweeps[:-1]], tails, VCTL)
    start_rest = model.RestOfTank(f, [sweeps[-1][1]], [np.nan], [vstart])

    curves = tuning_curves(bench, rest)
    with open(bench.folder / "model_curve.txt", "w") as table:
        table.write("range vtune f_full_ghz f_closed_ghz\n")
        for level, name in enumerate(RANGES):
            for vtune, (_, _, operating, f_closed) in zip(VTUNE, curves[name]):
                table.write(f"{level} {vtune:.2f} {operating.frequency / 1e9:.6f} "
                            f"{f_closed / 1e9:.6f}\n")

    for name in RANGES:
        inductor, error, operating, f_closed = curves[name][MIDDLE]
        report(f"f_model_{name}_ghz", operating.frequency / 1e9)
        report(f"f_closed_{name}_ghz", f_closed / 1e9)
        report(f"tail_sustain_{name}_ma", 1e3 * operating.tail)
        report(f"vctl_sustain_{name}_v", operating.vctl)
        report(f"c_tank_{name}_ff", 1e15 * operating.c_tank)
        report(f"gm_{name}_ms", 1e3 * inductor.gm)
        report(f"gmb_{name}_ms", 1e3 * inductor.gmb)
        report(f"c_{name}_ff", 1e15 * inductor.c)
        report(f"cg_{name}_ff", 1e15 * inductor.c_g)
        report(f"rtune_{name}_kohm", inductor.r / 1e3)
        report(f"l_diff_{name}_nh", 1e9 * inductor.l_diff)
        report(f"fit_error_{name}_pct", 100 * error)
        for point, (_, _, operating, _) in enumerate(curves[name]):
            report(f"f_model_{name}_{point}_ghz", operating.frequency / 1e9)

    # start from the thermal floor at the start level, range B
    tail_start = float(np.interp(vstart, VCTL, tails))
    report("tail_start_ma", 1e3 * tail_start)
    for point, (inductor, _, operating, _) in enumerate(curves["b"]):
        report(f"start_gain_b_{point}", tail_start / operating.tail)

        def total(x, inductor=inductor):
            return inductor.admittance(x) + start_rest.admittance(0, x)
        try:
            f_start = model.phase_frequency(total, rest.f_low, rest.f_high)
            rate = model.growth_rate(total, f_start)
            c_diff = model.susceptance_slope(total, f_start) / 4
            report(f"start_estimate_b_{point}_ns",
                   1e9 * model.start_time(rate, TARGET_PP / 2, c_diff, bench.temperature))
        except MeasureError as error:
            note(f"no start estimate at vtune {VTUNE[point]} V of range B, {error}")

    # phase noise from .noise, trusted only where an rppd makes its thermal noise
    ratio = rppd_noise_ratio(bench)
    report("rppd_noise_ratio", ratio, 5)
    if RPPD_NOISE[0] <= ratio <= RPPD_NOISE[1]:
        point = int(np.argmin([abs(row[2].frequency - 1e9) for row in curves["b"]]))
        operating = curves["b"][point][2]
        vctl = interpolate_vctl(NOISE_TAIL * operating.tail, tails, VCTL)
        s_i, c_diff, carrier = tank_noise(bench, VTUNE[point], vctl, operating.frequency)
        report("noise_carrier_ghz", carrier / 1e9)
        report("noise_current_pa_rthz", 1e12 * np.sqrt(s_i))
        report("noise_c_diff_ff", 1e15 * c_diff)
        report("phase_noise_dbc_hz",
               model.phase_noise_dbc_hz(s_i, c_diff, TARGET_PP / 2, OFFSET, carrier))
    else:
        note(f"no phase-noise figure, an rppd gives {ratio:.3g} of 4kTR in .noise")

    for transient in transients:
        bench.finish(transient)
    for name in RANGES:
        f_model = curves[name][MIDDLE][2].frequency
        try:
            f_transistor, start = transistor_frequency(bench, name)
        except MeasureError as error:
            note(f"no error_{name}_pct, the transient of range {name.upper()} has no stretch "
                 f"of 20 cycles within 0.1 %: {error}")
            continue
        report(f"f_transistor_{name}_ghz", f_transistor / 1e9)
        report(f"stretch_{name}_ns", 1e9 * start)
        report(f"error_{name}_pct", 100 * abs(f_model / f_transistor - 1))


def main():
    transients = []
    try:
        bench = Bench()
        transients = start_transients(bench)
        run(bench, transients)
    except (MeasureError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        for transient in transients:
            if transient.process.poll() is None:
                transient.process.kill()
                transient.process.wait()
            transient.log.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
