#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, then its routed timing and area."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from cpu import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "asap7" / "umari_logic" / "base"
LOGS = WORK / "logs" / "asap7" / "umari_logic" / "base"
REPORTS = WORK / "reports" / "asap7" / "umari_logic" / "base"

CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
REPORT_FIGURES = ("setup_slack_ps", "hold_slack_ps", "core_area_um2")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.I)
VARIABLE = re.compile(r"^(\w+): (.*)$")


class BenchError(RuntimeError):
    pass


def parse_figures(text, keys):
    """Lines 'name = number' of the report script; every line must parse and every key be there."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line from the report: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} is not finite: {match.group(2)!r}")
        found[match.group(1)] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"the report gives no {', '.join(missing)}")
    return found


def parse_route_log(text):
    """Violations left by the detailed router: the last count before its last completion."""
    count = None
    finished = None
    for line in text.splitlines():
        line = line.strip()
        match = VIOLATIONS.match(line)
        if match:
            count = int(match.group(1))
        elif ROUTED.match(line):
            if count is None:
                raise BenchError("the detailed router finished before it counted any violation")
            finished = count
            count = None
    if finished is None:
        raise BenchError("the detailed router never reported its completion")
    return finished


def count_drc_report(text):
    """Entries of the detailed router's final violation report."""
    return sum(1 for line in text.splitlines() if DRC_ENTRY.match(line))


def run(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run([str(part) for part in command], stdout=output, stderr=subprocess.STDOUT,
                              cwd=ROOT, env=environment)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{Path(command[0]).name} exited {done.returncode}; see {log}:\n" + "\n".join(tail))


def make_variables(names):
    """Values of the flow's own Makefile variables, as the flow script resolves them."""
    log = WORK / "variables.log"
    run([ROOT / "flow" / "flow.sh", *(f"print-{name}" for name in names)], log)
    found = {}
    for line in log.read_text().splitlines():
        match = VARIABLE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise BenchError(f"the flow sets no {', '.join(missing)}")
    return found


def read(path):
    if not path.is_file():
        raise BenchError(f"no {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def corner_figures(corner, libraries):
    figures = WORK / f"report_{corner}.txt"
    figures.unlink(missing_ok=True)
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBS=" ".join(libraries),
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"), FLOW_FIGURES=str(figures))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", ROOT / "flow" / "report.tcl"],
        WORK / f"report_{corner}.log", environment)
    return parse_figures(read(figures), REPORT_FIGURES)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    run([ROOT / "flow" / "flow.sh"], WORK / "flow.log")

    # Detailed routing
    violations = parse_route_log(read(LOGS / "5_2_route.log"))
    drc = REPORTS / "5_route_drc.rpt"
    if drc.is_file() and count_drc_report(drc.read_text(errors="replace")) != violations:
        raise BenchError(f"the route log counts {violations} violations and {drc.name} "
                         f"{count_drc_report(drc.read_text(errors='replace'))}")

    # Timing, one corner at a time
    libraries = make_variables(list(CORNERS.values()))
    figures = {}
    for corner, name in CORNERS.items():
        figures[corner] = corner_figures(corner, libraries[name])
    if abs(figures["slow"]["core_area_um2"] - figures["fast"]["core_area_um2"]) > 1e-3:
        raise BenchError("the two corners' sessions read different layouts")

    print(f"setup_slack_slow_ps = {figures['slow']['setup_slack_ps']:.2f}")
    print(f"hold_slack_slow_ps = {figures['slow']['hold_slack_ps']:.2f}")
    print(f"setup_slack_fast_ps = {figures['fast']['setup_slack_ps']:.2f}")
    print(f"hold_slack_fast_ps = {figures['fast']['hold_slack_ps']:.2f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2 = {figures['slow']['core_area_um2']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
