import shutil
from pathlib import Path

import numpy as np
import pytest

from tunko import plots
from tunko.plots import PlotError

CASES = Path(__file__).parent / "cases"
LIMIT = 100_000


def place(folder, bench, corner, case, name="post.log"):
    where = folder / "spec" / bench / corner
    where.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, where / name)


def lines(figure):
    return {line.get_label(): line for axes in figure.axes for line in axes.get_lines()}


def panel_lines(axes):
    return {line.get_label(): line for line in axes.get_lines()}


def panel_curves(axes):
    return {line.get_gid(): line for line in axes.get_lines() if line.get_gid()}


def test_figures_known_values_and_message_kept_apart():
    values = plots.read_figures(CASES / "tune_post.log")
    assert values["f_0_ghz"] == 0.6
    assert values["f_4_ghz"] == 1.0
    assert values["amp_2_mvpp"] == 320
    assert not any(name.startswith("post") for name in values)


@pytest.mark.parametrize("case", ["garbled_post.log", "unit_post.log", "garbled.txt"])
def test_garbled_post_log_fails(case):
    with pytest.raises(PlotError, match="not name = number"):
        plots.read_figures(CASES / case)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(PlotError, match="not found"):
        plots.read_figures(tmp_path / "post.log")
    assert plots.figures(tmp_path, "tune_a", "tt") is None


def test_points_keep_their_vtune():
    values = plots.read_figures(CASES / "tune_post_partial.log")
    found = plots.points(values, "f_{}_ghz")
    assert found[:2] == pytest.approx([0.3, 0.35])
    assert np.isnan(found[2:]).all()
    assert plots.corner_label("tt", found) == "tt, none at 0.6, 0.8, 1 V"


def test_tuning_ranges_not_swapped(tmp_path):
    place(tmp_path, "tune_a", "tt", "tune_post_partial.log")
    place(tmp_path, "tune_b", "tt", "tune_post.log")
    figure, missing = plots.tuning(tmp_path, plots.limits())
    range_a, range_b = (panel_lines(axes) for axes in figure.axes)
    assert list(range_a["tt, none at 0.6, 0.8, 1 V"].get_ydata()[:2]) == [0.3, 0.35]
    assert list(range_b["tt"].get_ydata()) == [0.6, 0.7, 0.8, 0.9, 1.0]
    assert missing == ["tune_a at slow_cold, slow_hot, fast_cold, fast_hot",
                       "tune_b at slow_cold, slow_hot, fast_cold, fast_hot"]


def test_range_ends_from_the_specification(tmp_path):
    place(tmp_path, "tune_b", "fast_hot", "tune_post.log")
    figure, _ = plots.tuning(tmp_path, plots.limits())
    ends = [sorted(line.get_ydata()[0] for line in axes.get_lines() if line.get_linestyle() == "--")
            for axes in figure.axes]
    assert ends == [[0.4, 0.5], [0.8, 1.0]]


def test_tuning_with_no_input_fails(tmp_path):
    (tmp_path / "spec" / "tune_a" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="neither tune_a nor tune_b"):
        plots.tuning(tmp_path, plots.limits())


def test_garbled_input_fails_the_plot(tmp_path):
    place(tmp_path, "tune_b", "tt", "tune_post.log")
    place(tmp_path, "tune_a", "slow_hot", "garbled_post.log")
    with pytest.raises(PlotError, match="line 2"):
        plots.amplitude(tmp_path, plots.limits())


def test_model_case():
    ranges, vtune, full, closed = plots.read_model(CASES / "model_curve.txt")
    assert list(ranges) == [0] * 5 + [1] * 5
    assert full[ranges == 1][0] == 0.70
    assert closed[ranges == 0][-1] == 0.90


def test_model_range_must_be_a_or_b():
    with pytest.raises(PlotError, match="range must be 0"):
        plots.read_model(CASES / "model_curve_bad_range.txt")


def test_model_against_transistors_at_its_corner(tmp_path):
    place(tmp_path, "model", "slow_hot", "model_curve.txt", "model_curve.txt")
    place(tmp_path, "tune_b", "slow_hot", "tune_post.log")
    place(tmp_path, "tune_b", "tt", "tune_post_partial.log")
    figure, missing = plots.model(tmp_path, plots.limits())
    range_a, range_b = (panel_curves(axes) for axes in figure.axes)
    assert list(range_a["slow_hot model"].get_ydata()) == [0.35, 0.40, 0.45, 0.50, 0.55]
    assert list(range_b["slow_hot closed form"].get_ydata()) == [1.00, 1.20, 1.40, 1.60, 1.80]
    assert list(range_b["slow_hot transistors"].get_ydata()) == [0.6, 0.7, 0.8, 0.9, 1.0]
    assert "tt transistors" not in range_b and "slow_hot transistors" not in range_a
    assert "tune_a at slow_hot" in missing
    assert "model's range B at tt, slow_cold, fast_cold, fast_hot" in missing


def test_model_missing_everywhere_fails(tmp_path):
    place(tmp_path, "tune_b", "tt", "tune_post.log")
    with pytest.raises(PlotError, match="no model_curve.txt"):
        plots.model(tmp_path, plots.limits())


def duty_log(folder, sample, duty_a, duty_b):
    where = folder / "spec" / "duty" / f"tt_sample_{sample}"
    where.mkdir(parents=True)
    (where / "post.log").write_text(f"duty_b_pct = {duty_b}\nduty_a_pct = {duty_a}\n")


def test_duty_samples_in_number_order(tmp_path):
    for sample in (2, 10, 1):
        duty_log(tmp_path, sample, 40 + sample, 60 - sample)
    (tmp_path / "spec" / "duty" / "tt_sample_3").mkdir()
    runs = plots.samples(tmp_path, "duty")
    assert list(runs) == [1, 2, 3, 10]
    assert runs[10] == {"duty_a_pct": 50, "duty_b_pct": 50}
    assert runs[3] is None
    figure, missing = plots.duty(tmp_path, plots.limits())
    found = lines(figure)
    assert list(found["range A, vtune 0.2 V, tt"].get_xdata()) == [1, 2, 10]
    assert list(found["range A, vtune 0.2 V, tt"].get_ydata()) == [41, 42, 50]
    assert list(found["range B, vtune 1.0 V, tt"].get_ydata()) == [59, 58, 50]
    assert missing == ["sample 3"]


def test_duty_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "duty" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="no sample"):
        plots.duty(tmp_path, plots.limits())


def startup_table(path):
    t = np.arange(0, 455e-9, 0.1e-9)
    on = (t > 5e-9) & (t < 205e-9) | (t > 235e-9)
    rows = np.column_stack([t, on * 0.15 * np.sin(2 * np.pi * 0.7e9 * t), 0.6 + 0 * t, 0.5 + 0.1 * on])
    path.parent.mkdir(parents=True)
    np.savetxt(path, rows, header="time core gate v(xdut.vctl)", comments="")


def test_plots_written_small_with_missing_named(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    run = tmp_path / "run"
    place(run, "tune_b", "tt", "tune_post.log")
    startup_table(run / "spec" / "startup" / "tt" / "startup_1.txt")
    errors, missing = plots.make_plots(run, out)
    assert sorted(errors) == ["duty", "model"]
    assert missing["startup"] == ["startup's post.log at tt"]
    for name in ("tuning", "amplitude", "startup"):
        assert 0 < (out / f"{name}.png").stat().st_size < LIMIT
    assert not (out / "duty.png").exists()


def test_folder_without_runs_fails(tmp_path, capsys):
    assert plots.main(["plots", str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_every_plot_written_small(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        place(run, "tune_a", corner, "tune_post_partial.log")
        place(run, "tune_b", corner, "tune_post.log")
        place(run, "model", corner, "model_curve.txt", "model_curve.txt")
    for sample in range(1, 33):
        duty_log(run, sample, 49 - sample / 16, 50 + sample / 16)
    startup_table(run / "spec" / "startup" / "tt" / "startup_1.txt")
    (run / "spec" / "startup" / "tt" / "post.log").write_text("first_1_ns = 98.3\nrestart_1_ns = 89\n")
    errors, missing = plots.make_plots(run, out)
    assert errors == {}
    assert all(not items for items in missing.values())
    for name in plots.PLOTS:
        assert 0 < (out / f"{name}.png").stat().st_size < LIMIT
