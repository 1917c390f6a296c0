from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model.bench import transistor_frequency
from model.tunko_model import (
    BOLTZMANN,
    Inductor,
    RestOfTank,
    closed_form_frequency,
    fit_inductor,
    growth_rate,
    phase_frequency,
    phase_noise_dbc_hz,
    read_half_admittance,
    start_time,
    sustaining,
)
from tunko.measure import MeasureError

CASES = Path(__file__).parent / "cases"
# the ideal gyrator of make_model_tables.cir
GYRATOR = Inductor(gm=6e-3, gmb=0.3e-3, c=290e-15, c_g=60e-15, r=2e3)


def gyrator_runs():
    f, port = read_half_admittance(CASES / "gyrator_port.txt")
    _, follower = read_half_admittance(CASES / "gyrator_follower.txt")
    _, gate = read_half_admittance(CASES / "gyrator_gate.txt")
    return f, port, follower, gate


# active inductor


def test_ideal_gyrator_table_matches_the_formula():
    f, port, _, _ = gyrator_runs()
    assert np.max(np.abs(port / GYRATOR.admittance(f) - 1)) < 1e-6


@pytest.mark.parametrize("window", [None, (0.3e9, 2e9)])
def test_fit_returns_the_ideal_gyrator(window):
    inductor, error = fit_inductor(*gyrator_runs(), window=window)
    assert inductor.gm == pytest.approx(6e-3, rel=1e-4)
    assert inductor.gmb == pytest.approx(0.3e-3, rel=1e-3)
    assert inductor.c == pytest.approx(290e-15, rel=1e-4)
    assert inductor.c_g == pytest.approx(60e-15, rel=1e-4)
    assert inductor.r == pytest.approx(2e3, rel=1e-4)
    assert error < 1e-5


def test_closed_form_inductance():
    assert GYRATOR.w_t == pytest.approx(6e-3 / 290e-15)
    assert GYRATOR.l_half == pytest.approx(2e3 * 290e-15 / 6e-3)
    assert GYRATOR.l_diff == pytest.approx(2 * GYRATOR.l_half)
    # 2 R / w_T = 193.3 nH across the outputs with 100 fF resonates at 1.1447 GHz
    assert closed_form_frequency(GYRATOR, 100e-15) == pytest.approx(1.1447e9, rel=1e-4)


def test_follower_and_gate_admittance():
    f = np.array([1e8, 1e9])
    w = 2 * np.pi * f
    assert np.allclose(GYRATOR.follower_admittance(f), 6.3e-3 + 1j * w * 290e-15)
    assert np.allclose(GYRATOR.gate_admittance(f), 0.5e-3 + 1j * w * 350e-15)


# phase condition


def test_lc_tank_resonance_is_found():
    f, y = read_half_admittance(CASES / "lc_tank.txt")
    rest = RestOfTank(f, [y], [0.0], [0.0])
    found = phase_frequency(lambda x: rest.admittance(0, x), f[0], f[-1])
    assert found == pytest.approx(1.7794e9, rel=1e-3)
    # the half circuit of a 5 kOhm differential tank
    assert np.real(rest.admittance(0, found)) == pytest.approx(2 / 5e3, rel=1e-3)


def test_phase_frequency_takes_the_upward_crossing():
    # an inductor above its resonance turns capacitive, a capacitor alone never crosses
    def tank(f):
        w = 2 * np.pi * f
        return 1e-3 + 1j * (w * 100e-15 - 1 / (w * 50e-9))
    expected = 1 / (2 * np.pi * np.sqrt(50e-9 * 100e-15))
    assert phase_frequency(tank, 0.1e9, 5e9) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasureError):
        phase_frequency(lambda f: np.conj(tank(f)), 0.1e9, 5e9)


def rl_rest(c_load, g_per_amp, tails):
    """Rest of the tank as a capacitor and a conductance falling with the tail current."""
    f = np.geomspace(0.1e9, 4e9, 400)
    w = 2 * np.pi * f
    sweeps = [1e-3 - g_per_amp * tail + 1j * w * c_load for tail in tails]
    return RestOfTank(f, sweeps, tails, 0.3 + np.asarray(tails) * 100)


@pytest.mark.parametrize("tails", [[0.2e-3, 0.5e-3, 0.8e-3, 1.1e-3], [1.1e-3, 0.2e-3, 0.8e-3, 0.5e-3]])
def test_sustaining_tail_of_a_known_tank(tails):
    # with C_g = 0 and gmb = 0 the half is (gm + sC)/(1 + sRC), whose phase condition
    # against a load C_L has w^2 = ((gm R - 1) C / C_L - 1) / (R C)^2
    inductor = Inductor(gm=6e-3, gmb=0.0, c=290e-15, c_g=0.0, r=2e3)
    c_load, g_per_amp = 150e-15, 4.0
    w = np.sqrt(((6e-3 * 2e3 - 1) * 290e-15 / c_load - 1)) / (2e3 * 290e-15)
    g_half = (6e-3 + w**2 * 2e3 * 290e-15**2) / (1 + (w * 2e3 * 290e-15) ** 2)
    tail = (g_half + 1e-3) / g_per_amp
    operating = sustaining(inductor, rl_rest(c_load, g_per_amp, tails))
    assert operating.frequency == pytest.approx(w / (2 * np.pi), rel=1e-5)
    assert operating.tail == pytest.approx(tail, rel=1e-6)
    assert operating.vctl == pytest.approx(0.3 + tail * 100, rel=1e-6)
    assert operating.c_tank == pytest.approx(c_load / 2, rel=1e-4)


def test_sustaining_needs_a_crossing():
    inductor = Inductor(gm=6e-3, gmb=0.0, c=290e-15, c_g=0.0, r=2e3)
    with pytest.raises(MeasureError):
        sustaining(inductor, rl_rest(150e-15, 4.0, [0.1e-3, 0.2e-3]))


# start and noise


def test_growth_rate_of_a_parallel_tank():
    def tank(f):
        w = 2 * np.pi * f
        return -0.2e-3 + 1j * (w * 100e-15 - 1 / (w * 50e-9))
    f0 = 1 / (2 * np.pi * np.sqrt(50e-9 * 100e-15))
    # -G / 2C
    assert growth_rate(tank, f0) == pytest.approx(0.2e-3 / 200e-15, rel=1e-6)
    assert growth_rate(lambda f: tank(f) + 0.4e-3, f0) == pytest.approx(-1e9, rel=1e-6)


def test_start_time():
    # floor sqrt(2 kT / C) at 300 K and 100 fF is 0.2878 mV, ln(0.175 / floor) = 6.410
    assert start_time(1e8, 0.175, 100e-15, 300.0) == pytest.approx(64.10e-9, rel=1e-3)
    assert np.sqrt(2 * BOLTZMANN * 300.0 / 100e-15) == pytest.approx(0.28782e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        start_time(-1e8, 0.175, 100e-15, 300.0)


def test_phase_noise():
    # 1e-22 / (4 (100 fF)^2 (2 pi 1 MHz)^2 (0.175 V)^2) = 2.0679e-9, -86.84 dBc/Hz
    assert phase_noise_dbc_hz(1e-22, 100e-15, 0.175, 1e6, 1e9) == pytest.approx(-86.845, abs=0.01)
    # a carrier at half the frequency reads 6 dB better, scaled up to 1 GHz it is 6 dB worse
    assert phase_noise_dbc_hz(1e-22, 100e-15, 0.175, 1e6, 0.5e9) == pytest.approx(-80.825, abs=0.01)
    with pytest.raises(MeasureError):
        phase_noise_dbc_hz(0.0, 100e-15, 0.175, 1e6, 1e9)


# inputs that must fail


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt", "no_header.txt",
                                  "ragged.txt", "not_finite.txt", "garbled.txt"])
def test_bad_ac_table_fails(name):
    with pytest.raises(MeasureError):
        read_half_admittance(CASES / name)


def test_short_or_unsorted_sweep_fails(tmp_path):
    f, port, follower, gate = gyrator_runs()
    with pytest.raises(MeasureError):
        fit_inductor(f[:5], port[:5], follower[:5], gate[:5])
    with pytest.raises(MeasureError):
        fit_inductor(f[::-1], port[::-1], follower[::-1], gate[::-1])
    with pytest.raises(MeasureError):
        fit_inductor(f, port, follower[:-1], gate)
    with pytest.raises(MeasureError):
        fit_inductor(f, port, follower, gate, window=(1e9, 1.1e9))


# transistor frequency from the transient


def write_core(path, t, core):
    with open(path, "w") as handle:
        handle.write("time core\n")
        np.savetxt(handle, np.column_stack((t, core)), fmt="%.9e")


def test_transistor_frequency_over_a_steady_stretch(tmp_path):
    t = np.arange(0, 100e-9, 10e-12)
    # the first 40 ns chirp down onto 0.9 GHz, the swing still grows at the end
    f = 0.9e9 * (1 + 0.05 * np.clip(1 - t / 40e-9, 0, None))
    phase = 2 * np.pi * np.cumsum(f) * 10e-12
    write_core(tmp_path / "tran_b.txt", t, (0.1 + 2e6 * t) * np.sin(phase))
    frequency, start = transistor_frequency(SimpleNamespace(folder=tmp_path), "b")
    assert frequency == pytest.approx(0.9e9, rel=2e-4)
    assert 30e-9 < start < 45e-9


def test_transistor_frequency_without_a_stretch_fails(tmp_path):
    t = np.arange(0, 100e-9, 10e-12)
    # 2 % drift over the record, 0.44 % over 20 cycles
    f = 0.9e9 * (1 + 0.2 * t / 1e-6)
    write_core(tmp_path / "tran_a.txt", t, 0.3 * np.sin(2 * np.pi * np.cumsum(f) * 10e-12))
    with pytest.raises(MeasureError):
        transistor_frequency(SimpleNamespace(folder=tmp_path), "a")
    with pytest.raises(MeasureError):
        transistor_frequency(SimpleNamespace(folder=tmp_path), "b")
