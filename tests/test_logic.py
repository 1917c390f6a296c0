import shutil
from pathlib import Path

import pytest

from tunko import logic
from tunko.logic import LogicError, bench_failures, clock_period, corner_slack, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# Icarus bench output


def test_bench_passes_with_no_failure():
    assert bench_failures(case("divider_bench_pass.txt")) == 0


def test_bench_counts_its_failures():
    assert bench_failures(case("divider_bench_three.txt")) == 3


@pytest.mark.parametrize("name", [
    "divider_bench_miscount.txt",
    "divider_bench_garbled.txt",
    "divider_bench_cut.txt",
    "divider_bench_no_checks.txt",
    "divider_bench_no_count.txt",
    "divider_bench_late_count.txt",
    "empty.txt",
])
def test_bench_output_that_must_fail(name):
    with pytest.raises(LogicError):
        bench_failures(case(name))


# OpenSTA reports, one corner each


def test_slow_corner_is_bound_by_setup():
    setup, hold, worst = corner_slack(case("sta_slow.rpt"))
    assert setup == pytest.approx(0.0513, abs=1e-6)
    assert hold == pytest.approx(0.3523, abs=1e-6)
    assert worst == pytest.approx(0.0513, abs=1e-6)


def test_fast_corner_is_bound_by_hold():
    setup, hold, worst = corner_slack(case("sta_fast.rpt"))
    assert setup == pytest.approx(0.3558, abs=1e-6)
    assert hold == pytest.approx(0.1494, abs=1e-6)
    assert worst == pytest.approx(0.1494, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    setup, hold, worst = corner_slack(case("sta_negative.rpt"))
    assert setup == pytest.approx(-0.0513, abs=1e-6)
    assert worst == pytest.approx(-0.0513, abs=1e-6)


def test_period_is_read():
    assert clock_period(case("sta_slow.rpt")) == pytest.approx(0.57, abs=1e-6)


def test_slack_path_must_be_named():
    with pytest.raises(LogicError):
        worst_slack(case("sta_slow.rpt"), "setup")


@pytest.mark.parametrize("name", [
    "sta_unconstrained.rpt",
    "sta_no_hold.rpt",
    "sta_unannotated.rpt",
    "sta_garbled.rpt",
    "sta_twice.rpt",
    "empty.txt",
])
def test_report_that_must_fail(name):
    with pytest.raises(LogicError):
        corner_slack(case(name))


def test_report_without_period_must_fail():
    with pytest.raises(LogicError):
        clock_period(case("sta_no_period.rpt"))


# detailed routing


def test_clean_route():
    assert route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_takes_the_last_count():
    assert route_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


@pytest.mark.parametrize("log, drc", [
    ("route_three.log", "route_two_drc.rpt"),
    ("route_three.log", "route_clean_drc.rpt"),
    ("route_clean.log", "route_three_drc.rpt"),
    ("route_unfinished.log", "route_three_drc.rpt"),
    ("route_uncounted.log", "route_clean_drc.rpt"),
    ("route_garbled.log", "route_three_drc.rpt"),
    ("empty.txt", "route_clean_drc.rpt"),
])
def test_route_that_must_fail(log, drc):
    with pytest.raises(LogicError):
        route_violations(case(log), case(drc))


# the bench command on copies of the RTL


def copy_project(folder, edit=None):
    for part in ("rtl", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    if edit:
        source = folder / "rtl" / "divider.sv"
        source.write_text(edit(source.read_text()))
    return folder


def test_bench_passes_the_rtl(tmp_path, capsys):
    logic.rtl(copy_project(tmp_path))
    assert "failures = 0" in capsys.readouterr().out.splitlines()


def test_bench_catches_an_inverted_reset(tmp_path, capsys):
    def invert(text):
        return text.replace("negedge en", "posedge en").replace("if (!en)", "if (en)")
    logic.rtl(copy_project(tmp_path, invert))
    counts = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures = ")]
    assert len(counts) == 1 and counts[0] != "failures = 0"


def test_bench_that_cannot_compile_exits_non_zero(tmp_path, monkeypatch, capsys):
    copy_project(tmp_path, lambda text: text.replace("endmodule", ""))
    monkeypatch.chdir(tmp_path)
    assert logic.main(["logic", "rtl"]) == 1
    assert "failures" not in capsys.readouterr().out


def test_flow_without_its_home_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.chdir(tmp_path)
    assert logic.main(["logic", "flow"]) == 1
    assert "slack" not in capsys.readouterr().out
