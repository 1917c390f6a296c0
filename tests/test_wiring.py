import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("wiring", ROOT / "layout" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


@pytest.mark.parametrize("net, ff", [("out_p", 4.25), ("g_p", 5.5), ("out_n", 4.0), ("mid_p", 7.0)])
def test_known_sums(net, ff):
    assert wiring.wiring_ff(CASES / "wiring_cut.spice", net) == pytest.approx(ff, rel=1e-9)


def test_doubled_capacitors_double_the_figure(tmp_path):
    text = (CASES / "wiring_cut.spice").read_text()
    doubled = text.replace("2.5e-15", "5e-15").replace("1.5f", "3f").replace("0.25fF", "0.5fF")
    (tmp_path / "ai_load.spice").write_text(doubled)
    assert wiring.wiring_ff(tmp_path / "ai_load.spice", "out_p") == pytest.approx(8.5, rel=1e-9)


def test_coupling_counts_once_on_each_net():
    total = sum(wiring.wiring_ff(CASES / "wiring_cut.spice", net) for net in ("out_p", "g_p"))
    assert total == pytest.approx(4.25 + 5.5, rel=1e-9)


@pytest.mark.parametrize("case", ["missing.spice", "wiring_garbled.spice", "wiring_no_value.spice",
                                  "wiring_short.spice", "empty.txt", "garbled.txt"])
def test_bad_files_fail(case):
    with pytest.raises(wiring.WiringError):
        wiring.wiring_ff(CASES / case, "out_p")


def test_unknown_net_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring_ff(CASES / "wiring_cut.spice", "gate_p")
