import numpy as np
import pytest

from tunko import post

VDD = 1.2
STEP = 20e-12


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def square(t, f, phase=0.0):
    return np.where(np.sin(2 * np.pi * f * t + phase) >= 0, VDD, 0.0)


def function_table(path, f_core, f_div2, amplitude=0.35):
    t = np.arange(0, 150e-9, STEP)
    write(path, {
        "time": t,
        "core": amplitude * np.sin(2 * np.pi * f_core * t),
        "v(clk)": square(t, f_core, 0.3),
        "v(clk_div2)": square(t, f_div2, 0.7),
    })


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_function_clean_divider(run_folder, capsys):
    function_table(run_folder / "function_0.txt", 0.45e9, 0.225e9)
    function_table(run_folder / "function_1.txt", 0.9e9, 0.45e9)
    assert post.main(["post", "function"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["f_a_ghz"] == pytest.approx(0.45, rel=2e-3)
    assert values["f_b_ghz"] == pytest.approx(0.9, rel=2e-3)
    assert values["ratio_error_pct"] < 0.2


@pytest.mark.parametrize("wrong", [0, 1])
def test_function_worst_range_either_order(run_folder, capsys, wrong):
    for level, f_core in ((0, 0.45e9), (1, 0.9e9)):
        f_div2 = f_core / 2 * (1.03 if level == wrong else 1.0)
        function_table(run_folder / f"function_{level}.txt", f_core, f_div2)
    assert post.main(["post", "function"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ratio_error_pct"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("small", [0, 1])
def test_function_amplitude_both_orders(run_folder, capsys, small):
    for level, f_core in ((0, 0.45e9), (1, 0.9e9)):
        amplitude = 0.12 if level == small else 0.21
        function_table(run_folder / f"function_{level}.txt", f_core, f_core / 2, amplitude)
    assert post.main(["post", "function"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["amp_min_mvpp"] == pytest.approx(240, rel=0.01)
    assert values["amp_max_mvpp"] == pytest.approx(420, rel=0.01)


def test_function_missing_range_fails(run_folder, capsys):
    function_table(run_folder / "function_0.txt", 0.45e9, 0.225e9)
    assert post.main(["post", "function"]) == 1
    assert "function_1.txt" in capsys.readouterr().err


def clock_table(path, f_core, f_div2, clk_low=0.0):
    t = np.arange(0, 150e-9, STEP)
    write(path, {
        "time": t,
        "core": 0.26 * np.sin(2 * np.pi * f_core * t),
        "v(clk)": clk_low + (1 - clk_low / VDD) * square(t, f_core, 0.3),
        "v(clk_div2)": square(t, f_div2, 0.7) if f_div2 else np.zeros_like(t),
    })


def test_clock_clean_divider(run_folder, capsys):
    clock_table(run_folder / "clock_0.txt", 1.17e9, 0.585e9)
    clock_table(run_folder / "clock_1.txt", 1.17e9, 0.585e9)
    assert post.main(["post", "clock"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["f_div2_1_ghz"] == pytest.approx(0.585, rel=2e-3)
    assert values["ratio_error_pct"] < 0.2
    assert values["clk_rail_pct"] < 0.1


@pytest.mark.parametrize("lost", [0, 1])
def test_clock_stopped_divider_and_weak_clk_either_load(run_folder, capsys, lost):
    for load in (0, 1):
        stopped = load == lost
        clock_table(run_folder / f"clock_{load}.txt", 1.17e9, 0.0 if stopped else 0.585e9,
                    clk_low=0.36 if stopped else 0.0)
    assert post.main(["post", "clock"]) == 0
    values = figures(capsys.readouterr().out)
    assert values[f"f_div2_{lost}_ghz"] == 0.0
    assert values["ratio_error_pct"] == pytest.approx(100.0)
    assert values["clk_rail_pct"] == pytest.approx(30.0, abs=0.1)


def test_clock_missing_load_fails(run_folder, capsys):
    clock_table(run_folder / "clock_0.txt", 1.17e9, 0.585e9)
    assert post.main(["post", "clock"]) == 1
    assert "clock_1.txt" in capsys.readouterr().err


def duty_table(path, high_fraction, f=0.9e9, amplitude=0.35):
    t = np.arange(0, 120e-9, STEP)
    phase = (f * t) % 1.0
    write(path, {
        "time": t,
        "core": amplitude * np.sin(2 * np.pi * f * t),
        "v(clk)": np.where(phase < high_fraction, VDD, 0.0),
    })


@pytest.mark.parametrize("low_in", ["a", "b"])
def test_duty_picks_both_worsts(run_folder, capsys, low_in):
    duty_table(run_folder / "duty_a.txt", 0.44 if low_in == "a" else 0.53, amplitude=0.30)
    duty_table(run_folder / "duty_b.txt", 0.53 if low_in == "a" else 0.44, amplitude=0.40)
    assert post.main(["post", "duty"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["duty_min_pct"] == pytest.approx(44.0, abs=0.3)
    assert values["duty_max_pct"] == pytest.approx(53.0, abs=0.3)
    assert values["amp_min_mvpp"] == pytest.approx(600, rel=0.01)
    assert values["amp_max_mvpp"] == pytest.approx(800, rel=0.01)


def test_unknown_bench_is_refused(run_folder, capsys):
    assert post.main(["post", "nobench"]) == 2


def test_run_folder_must_be_set(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "function"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def tune_tables(folder, frequencies, followers=(0.8e-3,) * 5):
    t = np.arange(0, 100e-9, STEP)
    for point, (f, follower) in enumerate(zip(frequencies, followers)):
        write(folder / f"tune_{point}.txt", {
            "time": t,
            "core": 0.35 * np.sin(2 * np.pi * f * t),
            "v(clk)": square(t, f, 0.3),
            "v(clk_div2)": square(t, f / 2, 0.7),
            "idd": np.full(t.size, 1.5e-3 + point * 1e-4),
            "ifollower": follower * (1 + 0.2 * np.sin(2 * np.pi * f * t)),
        })


def test_tune_ends_and_gain_ratio(run_folder, capsys):
    tune_tables(run_folder, [0.60e9, 0.80e9, 0.95e9, 1.05e9, 1.10e9])
    assert post.main(["post", "tune_b"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["f_low_ghz"] == pytest.approx(0.60, rel=2e-3)
    assert values["f_high_ghz"] == pytest.approx(1.10, rel=2e-3)
    assert values["idd_max_ma"] == pytest.approx(1.9, rel=1e-3)
    assert values["kvco_ratio"] == pytest.approx(1.0 / 0.25, rel=0.02)


def test_tune_turning_curve_keeps_other_figures(run_folder, capsys):
    tune_tables(run_folder, [0.60e9, 0.80e9, 0.95e9, 0.90e9, 1.10e9])
    assert post.main(["post", "tune_b"]) == 0
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert "kvco_ratio" not in values
    assert values["f_high_ghz"] == pytest.approx(1.10, rel=2e-3)
    assert "kvco_ratio not measured" in captured.err


def startup_table(path, overshoot, gate_late_mv, f=0.9e9):
    """First start at en, off, restart: envelopes step from a small start to a peak, then settle."""
    t = np.arange(0, 455e-9, STEP)
    envelope = np.zeros_like(t)
    gate = np.full(t.size, 0.55)
    for t_enable, t_stop in ((post.EN_ON, post.EN_OFF), (post.EN_AGAIN, t[-1] + STEP)):
        inside = (t >= t_enable) & (t < t_stop)
        since = t - t_enable
        level = np.where(since < 30e-9, 0.02, np.where(since < 50e-9, 0.175 * (1 + overshoot / 100), 0.175))
        envelope = np.where(inside, level, envelope)
        gate = np.where(inside & (since < 21e-9), 0.55 + gate_late_mv * 1e-3, gate)
    write(path, {
        "time": t,
        "core": envelope * np.sin(2 * np.pi * f * t),
        "gate": gate,
        "v(xdut.vctl)": np.full(t.size, 0.5),
    })


@pytest.mark.parametrize("worst", [0, 2])
def test_startup_picks_worst_point(run_folder, capsys, worst):
    for point in range(3):
        bad = point == worst
        startup_table(run_folder / f"startup_{point}.txt", 40.0 if bad else 10.0, 8.0 if bad else 1.0)
    assert post.main(["post", "startup"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["overshoot_pct"] == pytest.approx(40.0, abs=1.0)
    assert values["gate_error_mv"] == pytest.approx(8.0, abs=0.1)
    assert values["first_1_half_ns"] == pytest.approx(30.0, abs=1.2)
    assert values["t_start_ns"] == pytest.approx(50.0, abs=1.2)
    assert values["restart_1_gate_final_v"] == pytest.approx(0.55, abs=1e-6)


def test_startup_missing_gate_fails(run_folder, capsys):
    for point in range(3):
        startup_table(run_folder / f"startup_{point}.txt", 10.0, 1.0)
    text = (run_folder / "startup_1.txt").read_text().replace("gate", "gat", 1)
    (run_folder / "startup_1.txt").write_text(text)
    assert post.main(["post", "startup"]) == 1
    assert "no column gate" in capsys.readouterr().err


def powerup_table(path, t_enable, start_after, vctl, edges=1, detector=-0.004, f=0.9e9):
    """en rises at t_enable, the envelope steps from a small start to its final level start_after later."""
    t = np.arange(0, t_enable + 200e-9, STEP)
    en = np.clip((t - t_enable) / 100e-12 + 0.5, 0, 1) * VDD
    if edges == 2:
        en = np.where((t > t_enable + 10e-9) & (t < t_enable + 20e-9), 0.0, en)
    elif edges == 0:
        en = np.zeros_like(t)
    envelope = np.where(t < t_enable + start_after, 0.02, 0.175)
    write(path, {
        "time": t,
        "core": envelope * np.sin(2 * np.pi * f * t),
        "gate": np.full(t.size, 0.55),
        "v(xdut.vctl)": np.where(t < t_enable + 1e-9, vctl, 0.46),
        "v(en_drive)": en,
        "detector": np.where(t < t_enable + 1e-9, detector, 0.0),
    })


@pytest.mark.parametrize("settled_ns, powerup_ns, ratio", [(50, 80, 160), (80, 50, 62.5)])
def test_powerup_start_and_ratio_either_order(run_folder, capsys, settled_ns, powerup_ns, ratio):
    powerup_table(run_folder / "powerup_1.txt", 5.05e-9, settled_ns * 1e-9, 0.46)
    powerup_table(run_folder / "powerup_0.txt", 401.05e-9, powerup_ns * 1e-9, 0.07, detector=0.054)
    assert post.main(["post", "powerup"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["t_start_ns"] == pytest.approx(powerup_ns, abs=1.2)
    assert values["settled_ns"] == pytest.approx(settled_ns, abs=1.2)
    assert values["start_ratio_pct"] == pytest.approx(ratio, rel=0.04)
    assert values["vctl_powerup_v"] == pytest.approx(0.07, abs=1e-3)
    assert values["vctl_settled_v"] == pytest.approx(0.46, abs=1e-3)
    assert values["detector_powerup_mv"] == pytest.approx(54, abs=0.5)
    assert values["detector_settled_mv"] == pytest.approx(-4, abs=0.5)


@pytest.mark.parametrize("edges", [0, 2])
def test_powerup_needs_one_en_edge(run_folder, capsys, edges):
    powerup_table(run_folder / "powerup_1.txt", 5.05e-9, 50e-9, 0.46)
    powerup_table(run_folder / "powerup_0.txt", 401.05e-9, 50e-9, 0.46, edges=edges)
    assert post.main(["post", "powerup"]) == 1
    assert f"en rises {edges} times" in capsys.readouterr().err


def test_powerup_unsettled_reference_keeps_the_state(run_folder, capsys):
    powerup_table(run_folder / "powerup_1.txt", 5.05e-9, 50e-9, 0.46)
    powerup_table(run_folder / "powerup_0.txt", 401.05e-9, 60e-9, 0.07, detector=0.054)
    path = run_folder / "powerup_1.txt"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 1] *= np.exp(rows[:, 0] / 10e-9)
    write(path, dict(zip(path.read_text().split("\n", 1)[0].split(), rows.T)))
    assert post.main(["post", "powerup"]) == 1
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert values["detector_powerup_mv"] == pytest.approx(54, abs=0.5)
    assert values["powerup_ns"] == pytest.approx(60, abs=1.2)
    assert "start_ratio_pct" not in values
    assert "does not settle" in captured.err


def test_powerup_missing_run_fails(run_folder, capsys):
    powerup_table(run_folder / "powerup_1.txt", 5.05e-9, 50e-9, 0.46)
    assert post.main(["post", "powerup"]) == 1
    assert "powerup_0.txt" in capsys.readouterr().err


def ai_tables(folder, diff_scale):
    f = np.logspace(7, np.log10(4e9), 200)
    s = 2j * np.pi * f
    gm, c, r, c_g = 5e-3, 150e-15, 10e3, 15e-15
    half = 1 / ((gm + s * c) * (1 + s * r * c_g) / (1 + s * r * (c + c_g)))
    for level in (0, 1):
        tables = {
            "half": half,
            "diff": 2 * diff_scale[level] * half,
            "follower": 1 / (gm + s * c),
            "gate": 1 / (1 / r + s * (c + c_g)),
        }
        for name, z in tables.items():
            write(folder / f"ai_{name}_{level}.txt", {"frequency": f, "zr": z.real, "zi": z.imag})


@pytest.mark.parametrize("scales", [(1.03, 0.99), (0.99, 1.03)])
def test_ai_ac_factor_of_two_worst_range(run_folder, capsys, scales):
    ai_tables(run_folder, scales)
    assert post.main(["post", "ai_ac"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["diff_to_half_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert values["gm_a_ms"] == pytest.approx(5.0, rel=1e-3)


def test_tune_follower_spread(run_folder, capsys):
    followers = [0.60e-3, 0.65e-3, 0.70e-3, 0.65e-3, 0.65e-3]
    tune_tables(run_folder, [0.60e9, 0.80e9, 0.95e9, 1.05e9, 1.10e9], followers)
    assert post.main(["post", "tune_b"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ifollower_2_ma"] == pytest.approx(0.70, rel=1e-3)
    assert values["ifollower_spread_pct"] == pytest.approx(100 * 0.10 / 0.65, rel=1e-3)


def test_tune_refuses_a_follower_current_that_never_moves(run_folder, capsys):
    tune_tables(run_folder, [0.60e9, 0.80e9, 0.95e9, 1.05e9, 1.10e9])
    table = run_folder / "tune_3.txt"
    data = np.genfromtxt(table, names=True)
    columns = {name: data[name] for name in data.dtype.names}
    write(table, {"time": columns["time"], "core": columns["core"], "v(clk)": columns["vclk"],
                  "v(clk_div2)": columns["vclk_div2"], "idd": columns["idd"],
                  "ifollower": np.full(columns["time"].size, 0.7e-3)})
    assert post.main(["post", "tune_b"]) == 1
    assert "tune_3" in capsys.readouterr().err
