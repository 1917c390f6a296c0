from pathlib import Path

import numpy as np
import pytest

from tunko.measure import (
    MeasureError,
    amplitude_pp,
    clock_frequency,
    crossings,
    cycles,
    duty_cycle,
    envelope_trend,
    frequency,
    kvco_ratio,
    level_at,
    overshoot_pct,
    rail_error_pct,
    ratio_error_pct,
    read_table,
    settle_time,
    start_profile,
    start_time,
    time_mean,
    worst,
)

CASES = Path(__file__).parent / "cases"
F_CORE = 0.9e9
PERIOD = 1.0 / F_CORE


def uneven_time(stop, step, seed=1):
    """Time points from 0 to stop with steps spread from 0.3 to 1.7 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square_wave(t, period, duty, edge, vdd=1.2, delay=0.2e-9):
    """Trapezoid clock whose high time at vdd / 2 is duty times period."""
    high = duty * period
    corners = [0.0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
    levels = [0.5, 1.0, 1.0, 0.0, 0.0, 0.5]
    level = np.interp(np.mod(t - delay, period), corners, levels)
    return vdd * np.where(t < delay - edge / 2, 0.0, level)


def chirp_phase(t, f_start, slope):
    return 2 * np.pi * (f_start * t + 0.5 * slope * t**2)


# reading tables


def test_read_table_ngspice_sine():
    table = read_table(CASES / "sine_wrdata.txt", ["time", "v(a)", "v(b)"])
    assert list(table) == ["time", "v(a)", "v(b)"]
    t = table["time"]
    assert t.size == 359
    steps = np.diff(t)
    assert steps.min() > 0 and steps.max() / steps.min() > 10
    expected = 0.6 * np.sin(2 * np.pi * F_CORE * t)
    assert np.max(np.abs(table["v(a)"] - table["v(b)"] - expected)) < 1e-6


def test_ngspice_sine_frequency_and_amplitude():
    table = read_table(CASES / "sine_wrdata.txt")
    t, v = table["time"], table["v(a)"] - table["v(b)"]
    assert frequency(t, v, 0.0) == pytest.approx(F_CORE, rel=1e-4)
    assert amplitude_pp(t, v, 0.0) == pytest.approx(1.2, rel=1e-4)


def test_ngspice_clock_duty():
    table = read_table(CASES / "clock_wrdata.txt", ["time", "v(clk)"])
    t, clk = table["time"], table["v(clk)"]
    assert duty_cycle(t, clk, 0.6, 0.0) == pytest.approx(40.0, abs=0.05)
    assert duty_cycle(t, 1.2 - clk, 0.6, 0.0) == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent_wrdata.txt", "file not found"),
        ("empty.txt", "file is empty"),
        ("header_only.txt", "no data rows"),
        ("garbled.txt", "line 5 is not numeric"),
        ("ragged.txt", "line 4 has 2 fields, the header has 3"),
        ("not_finite.txt", "line 3 holds a value that is not finite"),
        ("no_header.txt", "not a header"),
        ("no_singlescale_wrdata.txt", "header repeats time"),
    ],
)
def test_read_table_bad_input(name, message):
    with pytest.raises(MeasureError) as caught:
        read_table(CASES / name)
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_read_table_absent_column():
    with pytest.raises(MeasureError, match=r"sine_wrdata\.txt: no column v\(out_p\)"):
        read_table(CASES / "sine_wrdata.txt", ["time", "v(out_p)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# crossings and cycles


def test_crossings_interpolate_linearly():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -3.0, 1.0])
    assert crossings(t, v) == pytest.approx([0.5, 3.75])
    assert crossings(t, v, edge="fall") == pytest.approx([1.5])
    assert crossings(t, v, level=0.5) == pytest.approx([0.75, 3.875])
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, v, edge="up")


def test_crossings_of_sine_rise_and_fall():
    t = uneven_time(5 * PERIOD, PERIOD / 50)
    v = 0.3 * np.sin(2 * np.pi * F_CORE * t)
    rises = crossings(t, v, edge="rise")
    falls = crossings(t, v, edge="fall")
    assert rises == pytest.approx(np.arange(1, 5) * PERIOD, abs=1e-13)
    assert falls == pytest.approx((np.arange(5) + 0.5) * PERIOD, abs=1e-13)
    shift = np.arcsin(0.1 / 0.3) / (2 * np.pi * F_CORE)
    assert crossings(t, v, 0.1)[0] == pytest.approx(shift, abs=1e-12)
    assert crossings(t, v, 0.1, "fall")[0] == pytest.approx(PERIOD / 2 - shift, abs=1e-12)


def test_crossings_hysteresis_rejects_chatter():
    rng = np.random.default_rng(7)
    t = np.linspace(0.0, 10 * PERIOD, 20001)
    clean = 0.3 * np.sin(2 * np.pi * F_CORE * t + 0.5)
    noisy = clean + rng.normal(0.0, 2e-3, t.size)
    assert crossings(t, noisy).size > 20
    edges = crossings(t, noisy, hysteresis=0.02)
    assert edges.size == 10
    assert edges == pytest.approx(crossings(t, clean), abs=12e-12)


def test_cycles_of_sine():
    t = uneven_time(12 * PERIOD, PERIOD / 60)
    v = 0.35 * np.sin(2 * np.pi * F_CORE * t)
    data = cycles(t, v)
    assert data.start.size == 10
    assert data.start == pytest.approx(np.arange(1, 11) * PERIOD, abs=1e-13)
    assert data.period == pytest.approx(np.full(10, PERIOD), rel=1e-4)
    assert data.pp == pytest.approx(np.full(10, 0.7), rel=1e-3)
    window = cycles(t, v, start=2.5 * PERIOD, stop=8.5 * PERIOD)
    assert window.start == pytest.approx(np.arange(3, 8) * PERIOD, abs=1e-13)


# frequency, amplitude and ripple


def test_frequency_of_sine():
    t = uneven_time(40 * PERIOD, PERIOD / 40)
    v = 0.25 * np.sin(2 * np.pi * F_CORE * t + 1.0)
    assert frequency(t, v, 5 * PERIOD) == pytest.approx(F_CORE, rel=1e-5)
    assert frequency(t, v, 5 * PERIOD, 15 * PERIOD) == pytest.approx(F_CORE, rel=1e-5)


def test_frequency_of_chirp():
    slope = 0.2e9 / 100e-9
    t = uneven_time(100e-9, 20e-12)
    v = 0.4 * np.sin(chirp_phase(t, 0.8e9, slope))
    early = frequency(t, v, 10e-9, 30e-9)
    late = frequency(t, v, 70e-9, 90e-9)
    assert early == pytest.approx(0.8e9 + slope * 20e-9, rel=4e-3)
    assert late == pytest.approx(0.8e9 + slope * 80e-9, rel=4e-3)


def test_frequency_needs_four_cycles():
    t = uneven_time(10.2 * PERIOD, PERIOD / 40)
    v = np.sin(2 * np.pi * F_CORE * t)
    assert frequency(t, v, 5.5 * PERIOD) == pytest.approx(F_CORE, rel=1e-4)
    with pytest.raises(MeasureError, match="4 whole cycles, the window holds 3"):
        frequency(t, v, 6.5 * PERIOD)


def test_amplitude_of_sine():
    t = uneven_time(30 * PERIOD, PERIOD / 40)
    v = 0.35 * np.sin(2 * np.pi * F_CORE * t) + 0.01
    assert amplitude_pp(t, v, 2 * PERIOD) == pytest.approx(0.7, rel=1e-3)


def test_envelope_trend_tells_limit_cycle_from_drift():
    t = uneven_time(200e-9, PERIOD / 40)
    cycle = 0.3 * (1 + 0.02 * np.sin(2 * np.pi * 20e6 * t))
    ripple, drift = envelope_trend(t, cycle * np.sin(2 * np.pi * F_CORE * t), 10e-9, 190e-9)
    assert ripple == pytest.approx(4.0, abs=0.3)
    assert abs(drift) < 0.5
    rising = 0.3 * (1 + 0.05 * t / 200e-9)
    ripple, drift = envelope_trend(t, rising * np.sin(2 * np.pi * F_CORE * t), 10e-9, 190e-9)
    assert ripple < 0.3
    assert drift == pytest.approx(100 * 0.05 * 0.9 / 1.05, rel=0.05)
    falling = 0.3 * (1 - 0.05 * t / 200e-9)
    _, drift = envelope_trend(t, falling * np.sin(2 * np.pi * F_CORE * t), 10e-9, 190e-9)
    assert drift < -4.0


def test_envelope_trend_reads_a_slow_settle_as_drift():
    t = uneven_time(200e-9, PERIOD / 40)
    first = np.ceil(10e-9 * F_CORE) / F_CORE
    last = (np.floor(190e-9 * F_CORE) - 1) / F_CORE
    for tau, sign in ((30e-9, 1), (60e-9, -1), (100e-9, 1)):
        settle = 0.3 * (1 + sign * 0.06 * np.exp(-t / tau))
        ripple, drift = envelope_trend(t, settle * np.sin(2 * np.pi * F_CORE * t), 10e-9, 190e-9)
        assert ripple < 0.3
        change = sign * 0.06 * (np.exp(-last / tau) - np.exp(-first / tau))
        levels = 1 + sign * 0.06 * np.exp(-np.arange(first, last, PERIOD) / tau)
        assert drift == pytest.approx(100 * change / levels.mean(), rel=0.05)


def test_envelope_trend_finds_a_limit_cycle_on_a_slow_settle():
    t = uneven_time(200e-9, PERIOD / 40)
    both = 0.3 * (1 + 0.06 * np.exp(-t / 60e-9) + 0.02 * np.sin(2 * np.pi * 20e6 * t))
    ripple, drift = envelope_trend(t, both * np.sin(2 * np.pi * F_CORE * t), 10e-9, 190e-9)
    # the swing is never read below its own 4 %, the settle may add to it
    assert 4.0 <= ripple <= 7.0
    assert drift < -2.0


def test_envelope_trend_needs_cycles():
    t = uneven_time(3 * PERIOD, PERIOD / 40)
    with pytest.raises(MeasureError, match="needs 4 whole cycles"):
        envelope_trend(t, np.sin(2 * np.pi * F_CORE * t), 0.0)


# duty cycle


@pytest.mark.parametrize("edge", [20e-12, 100e-12])
def test_duty_of_forty_percent_clock(edge):
    t = uneven_time(30 * PERIOD, 5e-12, seed=3)
    clk = square_wave(t, PERIOD, 0.4, edge)
    assert duty_cycle(t, clk, 0.6, 0.0) == pytest.approx(40.0, abs=0.1)
    assert duty_cycle(t, 1.2 - clk, 0.6, 0.0) == pytest.approx(60.0, abs=0.1)


def test_duty_needs_four_periods():
    t = uneven_time(6 * PERIOD, 5e-12)
    clk = square_wave(t, PERIOD, 0.5, 50e-12)
    with pytest.raises(MeasureError, match="4 whole periods"):
        duty_cycle(t, clk, 0.6, 2 * PERIOD)


# divided clock and clk levels


def test_clock_frequency_of_divided_clock():
    t = uneven_time(60 * PERIOD, 5e-12, seed=4)
    div2 = square_wave(t, 2 * PERIOD, 0.5, 40e-12)
    assert clock_frequency(t, div2, 0.6, 5 * PERIOD) == pytest.approx(F_CORE / 2, rel=1e-4)
    clk = square_wave(t, PERIOD, 0.5, 40e-12)
    assert clock_frequency(t, clk, 0.6, 5 * PERIOD) == pytest.approx(F_CORE, rel=1e-4)


@pytest.mark.parametrize("stopped_half", ["first", "second"])
def test_clock_frequency_counts_lost_edges(stopped_half):
    t = uneven_time(60 * PERIOD, 5e-12, seed=5)
    div2 = square_wave(t, 2 * PERIOD, 0.5, 40e-12)
    lost = t < 30 * PERIOD if stopped_half == "first" else t > 30 * PERIOD
    div2 = np.where(lost, 0.0, div2)
    assert clock_frequency(t, div2, 0.6, 0.0) == pytest.approx(F_CORE / 4, rel=0.05)


def test_clock_frequency_of_stopped_clock_is_zero():
    t = uneven_time(40 * PERIOD, 5e-12)
    assert clock_frequency(t, np.zeros_like(t), 0.6, 2 * PERIOD) == 0.0
    assert clock_frequency(t, np.full_like(t, 1.2), 0.6, 2 * PERIOD) == 0.0


def test_clock_frequency_hysteresis_rejects_ripple():
    t = uneven_time(40 * PERIOD, 5e-12)
    ripple = 0.6 + 0.02 * np.sin(2 * np.pi * F_CORE * t)
    assert clock_frequency(t, ripple, 0.6, 2 * PERIOD) == pytest.approx(F_CORE, rel=1e-3)
    assert clock_frequency(t, ripple, 0.6, 2 * PERIOD, hysteresis=0.12) == 0.0


def test_clock_frequency_refuses_bad_input():
    t = uneven_time(20 * PERIOD, 5e-12)
    clk = square_wave(t, PERIOD, 0.5, 40e-12)
    with pytest.raises(MeasureError, match="window"):
        clock_frequency(t, clk, 0.6, 30 * PERIOD)
    with pytest.raises(MeasureError, match="backwards"):
        clock_frequency(t[::-1], clk, 0.6, 0.0)


def test_rail_error_of_full_and_short_swing():
    t = uneven_time(30 * PERIOD, 5e-12, seed=6)
    bounds = np.arange(2, 29) * PERIOD
    clk = square_wave(t, PERIOD, 0.5, 40e-12)
    assert rail_error_pct(t, clk, 1.2, bounds) == pytest.approx(0.0, abs=1e-9)
    assert rail_error_pct(t, 0.12 + 0.8 * clk, 1.2, bounds) == pytest.approx(10.0, abs=0.01)
    assert rail_error_pct(t, 0.06 + 0.7 * clk, 1.2, bounds) == pytest.approx(25.0, abs=0.01)
    # a clock that never reaches vdd / 2 still reads
    assert rail_error_pct(t, 0.5 + 0.1 * clk, 1.2, bounds) == pytest.approx(48.33, abs=0.01)


@pytest.mark.parametrize("weak_half", ["first", "second"])
def test_rail_error_picks_worst_cycle_either_order(weak_half):
    t = uneven_time(30 * PERIOD, 5e-12, seed=7)
    clk = square_wave(t, PERIOD, 0.5, 40e-12)
    weak = t < 15 * PERIOD if weak_half == "first" else t >= 15 * PERIOD
    clk = np.where(weak, 0.3 + 0.5 * clk, clk)
    assert rail_error_pct(t, clk, 1.2, np.arange(2, 29) * PERIOD) == pytest.approx(25.0, abs=0.01)


def test_rail_error_refuses_short_or_bad_bounds_and_vdd():
    t = uneven_time(30 * PERIOD, 5e-12)
    clk = square_wave(t, PERIOD, 0.5, 40e-12)
    with pytest.raises(MeasureError, match="4 reference cycles"):
        rail_error_pct(t, clk, 1.2, np.arange(2, 5) * PERIOD)
    with pytest.raises(MeasureError, match="rise in time"):
        rail_error_pct(t, clk, 1.2, np.arange(9, 2, -1) * PERIOD)
    with pytest.raises(MeasureError, match="inside the record"):
        rail_error_pct(t, clk, 1.2, np.arange(25, 35) * PERIOD)
    with pytest.raises(MeasureError, match="vdd"):
        rail_error_pct(t, clk, 0.0, np.arange(2, 29) * PERIOD)


# settling and start


def test_settle_time_of_decaying_error():
    tau = 10e-9
    t = uneven_time(300e-9, PERIOD / 40)
    envelope = 0.3 * (1 - 0.5 * np.exp(-t / tau))
    v = envelope * np.sin(2 * np.pi * F_CORE * t)
    expected = tau * np.log(0.5 / 0.02)
    assert settle_time(t, v) == pytest.approx(expected, abs=1.5 * PERIOD)


def test_settle_time_never_settles():
    t = uneven_time(100e-9, 20e-12)
    v = 0.4 * np.sin(chirp_phase(t, 0.8e9, 0.2e9 / 100e-9))
    with pytest.raises(MeasureError, match="does not settle"):
        settle_time(t, v)


def test_settle_time_record_too_short():
    t = uneven_time(15 * PERIOD, PERIOD / 40)
    v = np.sin(2 * np.pi * F_CORE * t)
    with pytest.raises(MeasureError, match="too short"):
        settle_time(t, v)


def test_start_time_of_growing_envelope():
    t_enable, tau, final = 5e-9, 5e-9, 0.4
    t = uneven_time(200e-9, PERIOD / 40)
    grown = np.minimum(1e-4 * np.exp((t - t_enable) / tau), 1.0)
    envelope = np.where(t >= t_enable, final * grown, 0.0)
    v = envelope * np.sin(2 * np.pi * F_CORE * (t - t_enable))
    starts = t_enable + np.arange(180) * PERIOD

    def level(x):
        return np.minimum(1e-4 * np.exp((x - t_enable) / tau), 1.0)

    reached = level(starts + PERIOD / 4) + level(starts + 3 * PERIOD / 4) >= 1.8
    expected = starts[np.argmax(reached)] - t_enable
    assert start_time(t, v, t_enable) == pytest.approx(expected, abs=0.1e-9)
    ninety = tau * np.log(1e4) - tau * np.log(1 / 0.9)
    assert start_time(t, v, t_enable) == pytest.approx(ninety, abs=PERIOD)


def test_start_time_waits_for_frequency():
    t_enable, tau = 2e-9, 10e-9
    t = uneven_time(150e-9, PERIOD / 40)
    elapsed = np.maximum(t - t_enable, 0.0)
    phase = 2 * np.pi * F_CORE * (elapsed + 0.05 * tau * (1 - np.exp(-elapsed / tau)))
    v = 0.3 * np.sin(phase)
    expected = tau * np.log(0.05 / 0.01)
    assert start_time(t, v, t_enable) == pytest.approx(expected, abs=1.5 * PERIOD)
    assert start_time(t, v, t_enable, freq_tol=0.1) < 2 * PERIOD


def test_start_time_never_settles():
    t = uneven_time(100e-9, 20e-12)
    v = 0.4 * np.sin(chirp_phase(t, 0.8e9, 0.4e9 / 100e-9))
    with pytest.raises(MeasureError, match="does not settle"):
        start_time(t, v, 0.0)


# pure arithmetic


def test_ratio_error():
    assert ratio_error_pct(1e9, 1.002e9, 0.4975e9) == pytest.approx(0.5)
    assert ratio_error_pct(1e9, 0.995e9, 0.501e9) == pytest.approx(0.5)
    assert ratio_error_pct(1e9, 1e9, 1e9) == pytest.approx(100.0)
    assert ratio_error_pct(1e9, 1e9, 0.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError, match="f_div2"):
        ratio_error_pct(1e9, 1e9, -0.5e9)
    with pytest.raises(MeasureError, match="f_core"):
        ratio_error_pct(0.0, 1e9, 0.5e9)


@pytest.mark.parametrize(
    "values, pick, expected",
    [
        ([0.41, 0.38, 0.45], "min", 0.38),
        ([0.45, 0.38, 0.41], "min", 0.38),
        ([0.41, 0.38, 0.45], "max", 0.45),
        ([0.45, 0.38, 0.41], "max", 0.45),
        ([-2.0, 3.0], "min", -2.0),
        ([3.0, -2.0], "min", -2.0),
        ([-2.0, 3.0], "max", 3.0),
        ([3.0, -2.0], "max", 3.0),
    ],
)
def test_worst_picks(values, pick, expected):
    assert worst(values, pick) == expected


@pytest.mark.parametrize(
    "values, pick, message",
    [([], "min", "no values"), ([1.0, float("nan")], "max", "NaN"), ([1.0], "mean", "pick")],
)
def test_worst_rejects(values, pick, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, pick)


def test_kvco_ratio_sorts_and_measures():
    vtune = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    freq = 0.8e9 + np.concatenate(([0.0], np.cumsum([0.3e9, 0.2e9, 0.15e9, 0.1e9]) * 0.2))
    shuffle = [3, 0, 4, 2, 1]
    assert kvco_ratio(vtune[shuffle], freq[shuffle]) == pytest.approx(3.0)
    assert kvco_ratio(vtune[shuffle], -freq[shuffle]) == pytest.approx(3.0)


@pytest.mark.parametrize(
    "freq, message",
    [
        ([0.80e9, 0.85e9, 0.83e9, 0.90e9], "not monotonic"),
        ([0.80e9, 0.85e9, 0.85e9, 0.90e9], "does not change"),
    ],
)
def test_kvco_ratio_rejects(freq, message):
    with pytest.raises(MeasureError, match=message):
        kvco_ratio([0.2, 0.4, 0.6, 0.8], freq)


def test_overshoot_of_step_up():
    t = np.array([0.0, 10.0, 15.0, 20.0, 100.0]) * 1e-9
    v = np.array([0.3, 0.3, 0.62, 0.6, 0.6])
    assert overshoot_pct(t, v, 10e-9) == pytest.approx(100 * 0.02 / 0.3)


def test_overshoot_of_step_down():
    t = uneven_time(200e-9, 50e-12)
    zeta, omega = 0.456, 2 * np.pi * 50e6
    decay = zeta * omega
    ringing = omega * np.sqrt(1 - zeta**2)
    after = np.maximum(t - 20e-9, 0.0)
    response = 1 - np.exp(-decay * after) * (np.cos(ringing * after)
                                             + decay / ringing * np.sin(ringing * after))
    v = 0.8 - 0.3 * response
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert overshoot_pct(t, v, 20e-9) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(20.0, abs=0.1)


def test_overshoot_zero_without_overshoot():
    t = uneven_time(200e-9, 50e-12)
    v = 0.5 + 0.2 * (1 - np.exp(-np.maximum(t - 20e-9, 0.0) / 5e-9))
    assert overshoot_pct(t, v, 20e-9) == pytest.approx(0.0, abs=1e-9)
    assert overshoot_pct(t, 1.2 - v, 20e-9) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_rejects_small_move():
    t = uneven_time(200e-9, 50e-12)
    v = 0.5 + 0.5e-3 * (t > 20e-9)
    with pytest.raises(MeasureError, match="too small"):
        overshoot_pct(t, v, 20e-9)


# start-up budget lines


def test_level_at_and_time_mean_of_ramp():
    t = np.linspace(0, 100e-9, 501)
    v = 0.2 + 1e7 * t
    assert level_at(t, v, 20e-9) == pytest.approx(0.4, abs=1e-9)
    assert time_mean(t, v, 40e-9, 60e-9) == pytest.approx(0.7, abs=1e-9)
    assert time_mean(t, v, 90e-9) == pytest.approx(1.15, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda t, v: level_at(t, v, 150e-9),
    lambda t, v: time_mean(t, v, 60e-9, 40e-9),
    lambda t, v: time_mean(t, v, -1e-9),
])
def test_level_and_mean_outside_record(call):
    t = np.linspace(0, 100e-9, 501)
    with pytest.raises(MeasureError):
        call(t, np.zeros_like(t))


def stepped_envelope(t, t_enable, steps):
    envelope = np.zeros_like(t)
    for begin, level in steps:
        envelope = np.where(t >= begin, level, envelope)
    return envelope * np.sin(2 * np.pi * F_CORE * (t - t_enable))


def test_start_profile_half_swing_and_overshoot():
    t_enable = 5e-9
    t = uneven_time(150e-9, PERIOD / 40)
    v = stepped_envelope(t, t_enable, [(t_enable, 0.05), (30e-9, 0.26), (50e-9, 0.2)])
    half, over = start_profile(t, v, t_enable)
    assert half == pytest.approx(25e-9, abs=PERIOD)
    assert over == pytest.approx(30.0, abs=1.0)


def test_start_profile_without_overshoot():
    t_enable = 5e-9
    t = uneven_time(150e-9, PERIOD / 40)
    v = stepped_envelope(t, t_enable, [(t_enable, 0.05), (30e-9, 0.09), (50e-9, 0.2)])
    half, over = start_profile(t, v, t_enable)
    assert half == pytest.approx(45e-9, abs=PERIOD)
    assert over == pytest.approx(0.0, abs=0.5)


def test_start_profile_record_too_short():
    t = uneven_time(10 * PERIOD, PERIOD / 40)
    with pytest.raises(MeasureError, match="too short"):
        start_profile(t, np.sin(2 * np.pi * F_CORE * t), 0.0)
