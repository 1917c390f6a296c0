import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ICARUS = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
RTL = ["benches/divider_model.sv", "benches/divider_tb.sv", "rtl/divider.sv"]
DESIGN = "divider"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 25


class LogicError(ValueError):
    """A logic tool failed, or its report cannot be read."""


def number_line(text, pattern, what):
    """The one value of a line that matches pattern, whose group is a number."""
    found = [match.group(1) for match in re.finditer(pattern, text, re.MULTILINE)]
    if not found:
        raise LogicError(f"no {what} line")
    if len(found) > 1:
        raise LogicError(f"{len(found)} {what} lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise LogicError(f"{what} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise LogicError(f"{what} is not finite: {found[0]!r}")
    return value


def bench_failures(text):
    """Failure count of the Icarus bench, checked against its own fail lines."""
    lines = text.splitlines()
    if "bench complete" not in lines:
        raise LogicError("the bench did not reach its end")
    failures = number_line(text, r"^failures\s*=\s*(\S+)\s*$", "failures")
    if not any(line.startswith("failures") for line in lines[:lines.index("bench complete")]):
        raise LogicError("the failure count follows the bench's end")
    checks = number_line(text, r"^checks\s*=\s*(\S+)\s*$", "checks")
    if failures != int(failures) or failures < 0:
        raise LogicError(f"failures is not a count: {failures}")
    if checks < 1:
        raise LogicError("the bench made no check")
    listed = sum(line.startswith("fail at ") for line in lines)
    if listed != failures:
        raise LogicError(f"the bench lists {listed} failures and counts {int(failures)}")
    return int(failures)


def worst_slack(text, path):
    """OpenSTA's worst slack in ns, path 'max' for setup or 'min' for hold."""
    if path not in ("max", "min"):
        raise LogicError(f"path must be 'max' or 'min', not {path!r}")
    if re.search(rf"^worst slack {path}\s+(-?inf|INF|-?1e\+?30)", text, re.MULTILINE | re.IGNORECASE):
        raise LogicError(f"no constrained {path} path")
    return number_line(text, rf"^worst slack {path}\s+(\S+)\s*$", f"worst slack {path}")


def clock_period(text):
    period = number_line(text, r"^clock period\s+(\S+)\s*$", "clock period")
    if period <= 0:
        raise LogicError(f"clock period is not positive: {period}")
    return period


def annotated(text):
    """Every driver carries parasitics from the routed layout."""
    whole = number_line(text, r"^Found (\S+) unannotated drivers\.\s*$", "unannotated drivers")
    partial = number_line(text, r"^Found (\S+) partially unannotated drivers\.\s*$",
                          "partially unannotated drivers")
    if whole or partial:
        raise LogicError(f"{int(whole)} drivers without parasitics, {int(partial)} with some missing")


def corner_slack(text):
    """Setup, hold and the worse of the two at one corner, in ns."""
    annotated(text)
    setup = worst_slack(text, "max")
    hold = worst_slack(text, "min")
    return setup, hold, min(setup, hold)


def route_violations(log, drc_report):
    """Detailed routing's last violation count, checked against its report."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise LogicError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise LogicError("no violation count in the routing log")
    try:
        count = int(counts[-1])
    except ValueError:
        raise LogicError(f"violation count is not a number: {counts[-1]!r}") from None
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise LogicError(f"the routing log counts {count} violations and its report lists {listed}")
    return count


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run(command, log, cwd=None, env=None, minutes=5):
    """Run a tool with its output in log, and fail on a non-zero exit."""
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{' '.join(command[:2])} took over {minutes} minutes, see {log}") from None
    if result.returncode:
        raise LogicError(f"{' '.join(command[:2])} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def rtl(root=None):
    root = Path(root or Path.cwd())
    folder = root / "build" / "rtl"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "divider_tb.vvp"
    image.unlink(missing_ok=True)
    # the RTL has no delays, so it takes the bench's time unit
    run([ICARUS, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *RTL], folder / "compile.log", cwd=root)
    text = run([VVP, "-n", str(image)], folder / "run.log", cwd=root)
    failures = bench_failures(text)
    for line in text.splitlines():
        if line.startswith("fail at "):
            print(line)
    report("checks", number_line(text, r"^checks\s*=\s*(\S+)\s*$", "checks"), 6)
    report("failures", failures, 6)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise LogicError("FLOW_HOME does not hold the flow's Makefile")
    return Path(home)


def flow():
    root = Path.cwd()
    home = flow_home()
    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # the flow and its tools write into the current folder, so they run in build/flow
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={root}/flow/config.mk",
            f"WORK_HOME={work}", f"DIVIDER_ROOT={root}", f"NUM_CORES={os.environ.get('NUM_CORES', '2')}"]
    # the GUI's runtime folder and Yosys's history stay in build/flow too
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700)
    start = time.monotonic()
    run(make, work / "make.log", cwd=work, env=dict(os.environ, XDG_RUNTIME_DIR=str(runtime), XDG_STATE_HOME=str(work / "state")),
        minutes=FLOW_MINUTES)
    wall = time.monotonic() - start

    platform = "ihp-sg13g2"
    results = work / "results" / platform / DESIGN / "base"
    logs = work / "logs" / platform / DESIGN / "base"
    reports = work / "reports" / platform / DESIGN / "base"
    for built in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log",
                  reports / "5_route_drc.rpt"):
        if not built.is_file():
            raise LogicError(f"the flow left no {built.relative_to(root)}")
    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())

    slacks, periods = {}, []
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        listing = run(make + [f"print-{key}"], work / f"{key}.txt", cwd=work)
        match = re.search(rf"^{key}: (.+)$", listing, re.MULTILINE)
        if not match:
            raise LogicError(f"the flow printed no {key}")
        env = dict(os.environ, STA_LIBERTY=match.group(1).strip(), STA_ODB=str(results / "6_final.odb"),
                   STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(root / "flow" / "divider.sdc"))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", str(root / "flow" / "sta.tcl")],
                   work / f"sta_{corner}.rpt", cwd=work, env=env)
        periods.append(clock_period(text))
        setup, hold, slacks[corner] = corner_slack(text)
        report(f"setup_{corner}_ns", setup)
        report(f"hold_{corner}_ns", hold)
    if len(set(periods)) != 1:
        raise LogicError(f"the corners read different periods: {periods}")
    print(f"flow wall time {wall:.0f} s")
    report("period_ns", periods[0])
    report("slack_slow_ns", slacks["slow"])
    report("slack_fast_ns", slacks["fast"])
    report("route_violations", violations, 6)


COMMANDS = {"rtl": rtl, "flow": flow}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python3 -m tunko.logic {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]]()
    except LogicError as error:
        print(f"logic {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
