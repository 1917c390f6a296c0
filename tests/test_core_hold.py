import numpy as np
import pytest

from tunko import core_hold
from tunko.measure import MeasureError


def tank_table(path, conductance):
    """a parallel G, L, C tank's impedance at 1 GHz resonance"""
    f = np.linspace(0.5e9, 1.5e9, 2001)
    w = 2 * np.pi * f
    c = 1e-12
    l = 1 / ((2 * np.pi * 1e9) ** 2 * c)
    z = 1 / (conductance(f) + 1j * (w * c - 1 / (w * l)))
    with open(path, "w") as handle:
        handle.write("frequency zr zi\n")
        np.savetxt(handle, np.column_stack([f, z.real, z.imag]), fmt="%.12e")


def test_onset_point_finds_resonance_and_its_conductance(tmp_path):
    tank_table(tmp_path / "t.txt", lambda f: -2e-4 * f / 1e9)
    f, g = core_hold.onset_point(tmp_path / "t.txt")
    assert f == pytest.approx(1e9, rel=1e-4)
    assert g == pytest.approx(-2e-4, rel=1e-3)


def test_onset_point_without_a_turn(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency zr zi\n1e9 1 1\n2e9 1 2\n")
    assert core_hold.onset_point(path) == (None, None)


def test_onset_point_garbled_and_missing(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency zr zi\n1e9 1 x\n")
    with pytest.raises(MeasureError):
        core_hold.onset_point(path)
    with pytest.raises(MeasureError):
        core_hold.onset_point(tmp_path / "none.txt")


def test_sustaining_interpolates_the_zero_of_the_conductance():
    tails = [1e-3, 2e-3, 3e-3, 4e-3]
    points = [(1.0e9, 3e-4), (1.1e9, 1e-4), (1.2e9, -3e-4), (1.3e9, -5e-4)]
    tail, f = core_hold.sustaining(tails, points)
    assert tail == pytest.approx(2.25e-3)
    assert f == pytest.approx(1.125e9)


def test_sustaining_skips_points_without_a_turn_and_fails_without_a_zero():
    tails = [1e-3, 2e-3, 3e-3]
    assert core_hold.sustaining(tails, [(None, None), (1e9, 1e-4), (1e9, -1e-4)])[0] == \
        pytest.approx(2.5e-3)
    with pytest.raises(MeasureError):
        core_hold.sustaining(tails, [(1e9, 3e-4), (1e9, 2e-4), (1e9, 1e-4)])


def levels(tails, swings):
    return [{"level": t, "tail": t, "swing": s} for t, s in zip(tails, swings)]


def test_a_point_off_its_level_below_the_zero_cuts_the_grid_there():
    # a spurious 5 mA operating point between 0.4 and 0.5 mA is never read through
    requested = np.array([0.4e-3, 0.45e-3, 0.5e-3])
    given = core_hold.held(np.array([0.4e-3, 4.993e-3, 0.5e-3]), requested)
    assert list(given) == [0.4e-3]
    points = [(1.40e9, 2.6e-4), (2.24e9, -2.9e-3), (1.41e9, -7e-5)]
    with pytest.raises(MeasureError):
        core_hold.sustaining(given, points[:given.size])


def test_compression_of_a_square_law_core():
    # swing squared linear in the tail above 1, 0.35 V at 1.25, slope 1.25 / (2 * 0.25)
    tails = np.array(core_hold.UPWARD)
    swings = np.sqrt(0.49 * (tails - 1.0))
    tail, slope = core_hold.compression(levels(tails, swings))
    assert tail == pytest.approx(1.25)
    assert slope == pytest.approx(2.5)


def test_compression_without_the_target():
    assert core_hold.compression(levels([1.0, 1.1], [0.1, 0.2])) == (None, None)


def test_jumps():
    tails = np.array(core_hold.UPWARD)
    smooth = np.sqrt(0.49 * (tails - 1.0))
    assert not core_hold.jumps(levels(tails, smooth))
    leap = smooth.copy()
    leap[3:] = np.sqrt(smooth[3:] ** 2 + 0.3)
    assert core_hold.jumps(levels(tails, leap))


@pytest.mark.parametrize("first, second", [(0.33, 0.38), (0.31, 0.36)])
def test_hysteresis_takes_the_worst_level_in_either_order(first, second):
    upward = levels([1.2, 1.3], [0.30, 0.40])
    downward = levels([1.3, 1.2, 0.9], [second, first, 0.0])
    worst, swings_below = core_hold.hysteresis(upward, downward)
    assert worst == pytest.approx(max(abs(first - 0.30) / 0.30, abs(second - 0.40) / 0.40))
    assert not swings_below


def test_hysteresis_sees_a_swing_held_below_the_sustaining_level():
    upward = levels([1.2], [0.3])
    assert core_hold.hysteresis(upward, levels([1.2, 0.9], [0.3, 0.2]))[1]


def test_staircase_holds_each_level_for_the_dwell():
    text, stop = core_hold.staircase([1.0, 2.0], lambda level: 3 * level)
    assert stop == pytest.approx(2 * core_hold.DWELL)
    numbers = [float(word) for word in text[4:-1].split()]
    assert numbers[:4] == [0.0, 3.0, pytest.approx(core_hold.DWELL), 3.0]
    assert numbers[4:] == [pytest.approx(core_hold.DWELL + core_hold.EDGE), 6.0,
                           pytest.approx(2 * core_hold.DWELL), 6.0]


def test_rows_give_each_case_over_tt():
    case = {key: 1.0 for _, key, _ in core_hold.COLUMNS if key}
    case["jump"] = False
    slow = dict(case, i_target_ma=1.5)
    results = {"tt": {"cases": {"1": case}}, "slow_cold": {"cases": {"1": slow}}}
    table = core_hold.rows(results)
    factor = [title for title, _, _ in core_hold.COLUMNS].index("factor")
    assert [line[factor] for line in table] == ["1.00", "1.50"]
    with pytest.raises(MeasureError):
        core_hold.rows({"slow_cold": results["slow_cold"]})


def test_at_swing_interpolates_and_reaches_a_little_below_the_first_level():
    upward = [{"swing": s, "frequency": f} for s, f in ((0.2, 1.00), (0.4, 0.98), (0.6, 0.94))]
    # linear in the swing's square, 0.25 and 0.0225 V2
    assert core_hold.at_swing(upward, "frequency", 0.5) == pytest.approx(0.962)
    assert core_hold.at_swing(upward, "frequency", 0.15) == pytest.approx(1.0029167)
    assert core_hold.at_swing(upward, "frequency", 0.05) is None
    assert core_hold.at_swing(upward, "frequency", 0.7) is None


def test_held_keeps_the_points_below_the_first_one_off_its_request():
    requested = [1e-4, 2e-4, 3e-4, 4e-4]
    assert list(core_hold.held([1.001e-4, 2e-4, 2.99e-4, 4e-4], requested)) == \
        [1.001e-4, 2e-4, 2.99e-4, 4e-4]
    assert list(core_hold.held([1e-4, 2e-4, 2.5e-4, 4e-4], requested)) == [1e-4, 2e-4]
    assert core_hold.held([12.3e-3, 2e-4, 3e-4, 4e-4], requested).size == 0
