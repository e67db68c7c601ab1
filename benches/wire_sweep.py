#!/usr/bin/env python3
"""Lane at the slow corner with the wire loads of one block doubled at a time."""

import argparse
import concurrent.futures
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402
from model import margin, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

RUNS = 2
CASE_TIMEOUT_S = 90 * 60


@dataclass(frozen=True)
class Case:
    name: str
    label: str
    wire_scale: float
    doubled: tuple = ()


# The steering goes first, then the strobe path, the data path and the rest
CASES = [
    Case("reference", "none", 1),
    Case("steering", "steering", 1, ("steering",)),
    Case("strobe_receiver", "strobe_receiver", 1, ("strobe_receiver",)),
    Case("gate_delay", "gate_delay", 1, ("gate_delay",)),
    Case("byte_wires", "byte_wires", 1, ("byte_wires",)),
    Case("deskew", "deskew", 1, ("deskew",)),
    Case("equaliser", "equaliser", 1, ("equaliser",)),
    Case("comparator", "comparator", 1, ("comparator",)),
    Case("demux", "demux", 1, ("demux",)),
    Case("termination", "termination", 1, ("termination",)),
    Case("trip_bias", "trip_bias", 1, ("trip_bias",)),
    Case("logic_drivers", "logic_drivers", 1, ("logic_drivers",)),
    Case("every_wire", "every wire", 2),
]

FIELDS = ["case", "doubled", "wire_scale", "exit_code", "failure", "note", "training_failed", "training_flags",
          "tcode", "trim", "deskew", "gate_cycle", "gate_fine", "errors", "bits", "directed_errors", "gap_ps",
          "lane_prbs7_gap_ps", "directed_gap_ps", "lane_margin_ps",
          "margin_ps", "gap_after_offset_ps", "model_gap_ps", "lane_prediction_gap_ps", "lane_prediction_margin_ps",
          "model_codes", "min_half_period_ps", "rclk_setup_ps", "rclk_hold_ps", "total_cpu_s", "inputs", "folder"]
MODEL_FIGURES = ("margin_ps", "gap_after_offset_ps", "model_gap_ps", "lane_prediction_gap_ps",
                 "lane_prediction_margin_ps")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NO_VALUE = re.compile(r"^(\w+) has no value \((\S+)\)$")
CODES = re.compile(r"^lane_codes = (.*)$")
NOTES = ("time gap not measured", "the strobe copy lost")

# Every lane run characterises its blocks two decks at a time, so two runs side by side would
# start four simulators. The sweep puts this wrapper in front of ngspice to hold them to two. It
# polls both slots, because blocking on one would leave a deck waiting behind a whole lane run.
SLOT_ATTEMPTS = 54000
SLOT_WRAPPER = '''#!{python}
import fcntl
import os
import sys
import time

handles = [open(path, "a") for path in {slots!r}]
for attempt in range({attempts}):
    for handle in handles:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            continue
        os.set_inheritable(handle.fileno(), True)
        os.execv({ngspice!r}, [{ngspice!r}, *sys.argv[1:]])
    time.sleep(0.2)
sys.exit("no ngspice slot came free")
'''


def inputs_digest():
    """Short digest of the netlists, lane decks and logic binary that a run picks up."""
    digest = hashlib.sha256()
    paths = sorted((ROOT / "build/netlist").glob("*.spice")) + sorted((ROOT / "spice").glob("*.spice"))
    paths.append(ROOT / "build/logic/umari_logic_bench")
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run make")
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:10]


def slot_path(out):
    """A bin folder whose ngspice waits for one of RUNS lock slots."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SystemExit("ngspice is not on PATH")
    folder = out / "bin"
    folder.mkdir(parents=True, exist_ok=True)
    slots = [str(out / f"ngspice_slot{index}.lock") for index in range(RUNS)]
    # written beside and renamed, so that a run starting now never reads half a script
    wrapper = folder / "ngspice.new"
    wrapper.write_text(SLOT_WRAPPER.format(python=sys.executable, slots=slots, ngspice=ngspice,
                                           attempts=SLOT_ATTEMPTS))
    wrapper.chmod(0o755)
    wrapper.replace(folder / "ngspice")
    return str(folder)


def command(case, corner, folder):
    line = [sys.executable, str(ROOT / "benches/receiver.py"), "lane", "--corner", corner,
            "--wire-scale", f"{case.wire_scale:g}", "--run", str(folder)]
    if case.doubled:
        line += ["--double-wires", ",".join(case.doubled)]
    return line


def run_case(case, corner, out, environment):
    folder = out / case.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("lane.out", "lane.err", "exit_code"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "inputs").write_text(inputs_digest() + "\n")
    with open(folder / "lane.out", "w") as out_file, open(folder / "lane.err", "w") as err_file:
        try:
            done = subprocess.run(command(case, corner, folder), stdout=out_file, stderr=err_file,
                                  env=environment, timeout=CASE_TIMEOUT_S)
            code = done.returncode
        except subprocess.TimeoutExpired:
            err_file.write(f"the case ran past {CASE_TIMEOUT_S} s\n")
            code = -1
    (folder / "exit_code").write_text(f"{code}\n")
    print(f"{case.name}: exit {code}", flush=True)
    return code


def model_at_held_codes(folder):
    """The model's figures at the codes that a failed training left, as the lane runs them."""
    found = list(folder.glob("block_parameters_*.json"))
    if len(found) != 1:
        raise ModelError(f"{len(found)} block parameter files in {folder}")
    params = json.loads(found[0].read_text())
    held = training.parse((folder / "training/training.out").read_text())
    if "boost" not in held:
        raise ModelError("the training output holds no boost code")
    byte = timing.Byte(params, 8, boost=held["boost"])
    figures = margin.figures(byte, held["tcode"], held["deskew"], held["trim"])
    lane = margin.predict_lane(byte, held["tcode"], held["deskew"], held["trim"])
    return {"margin_ps": figures["margin_ps"], "gap_after_offset_ps": figures["gap_offset_ps"],
            "model_gap_ps": figures["gap_ps"], "lane_prediction_gap_ps": lane["gap_ps"],
            "lane_prediction_margin_ps": lane["margin_ps"]}


def parse_case(case, out):
    """One row of the sweep from a case's folder; a case that did not finish keeps its failure."""
    folder = out / case.name
    row = {key: "" for key in FIELDS}
    row.update(case=case.name, doubled=case.label, wire_scale=f"{case.wire_scale:g}", folder=str(folder))
    files = {name: folder / name for name in ("lane.out", "lane.err", "exit_code", "inputs")}
    if not files["exit_code"].is_file():
        row.update(exit_code="", failure="not run")
        return row
    row["exit_code"] = files["exit_code"].read_text().strip()
    row["inputs"] = files["inputs"].read_text().strip() if files["inputs"].is_file() else ""
    for line in files["lane.out"].read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIELDS:
            row[match.group(1)] = match.group(2)
    errors = files["lane.err"].read_text(errors="replace").splitlines()
    for line in errors:
        line = line.strip()
        match = NO_VALUE.match(line)
        if match and match.group(1) in FIELDS:
            row[match.group(1)] = match.group(2)
        if line.startswith(NOTES):
            row["note"] = line[:160]
        match = CODES.match(line)
        if match:
            codes = dict(item.split(":") for item in match.group(1).split())
            row.update({key: codes.get(key, "") for key in ("tcode", "trim", "deskew", "gate_cycle", "gate_fine")})
    if row["training_failed"] == "0":
        row["model_codes"] = "trained"
    elif row["training_failed"] == "1":
        # the bench prints no model figure after a failed training, so they are taken here
        try:
            held = model_at_held_codes(folder)
            row.update({key: f"{value:.6g}" for key, value in held.items()})
            row["model_codes"] = "held"
        except (ModelError, training.TrainingError, OSError, ValueError) as error:
            row["model_codes"] = f"held, not scored: {error}"[:160]
    if row["exit_code"] != "0":
        failures = [line.strip() for line in errors if "failed" in line or "past" in line]
        tail = [line.strip() for line in errors if line.strip()]
        row["failure"] = (failures or tail or ["no message"])[-1][:160]
    elif row["errors"] == "":
        row["failure"] = "exit 0 without a lane error count"
    return row


def write_csv(rows, path):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def cell(value, digits=1):
    if value in ("", None):
        return "-"
    try:
        number = float(value)
    except ValueError:
        return value
    if math.isnan(number):
        return "none"
    if not math.isfinite(number):
        return "closed" if number < 0 else str(value)
    return f"{number:.{digits}f}" if digits else f"{number:g}"


def flag_text(flags):
    """The training flags as cause, step and the lines that failed."""
    causes = {11: "no strobe", 12: "step time-out", 13: "window", 14: "overflow"}
    steps = {1: "gate", 2: "strobe trim", 3: "trip code", 4: "deskew", 5: "trip code again"}
    cause = ", ".join(text for bit, text in causes.items() if flags >> bit & 1) or "no cause"
    step = steps.get(flags >> 8 & 7, f"step {flags >> 8 & 7}")
    return f"{step} {cause}, lines {flags & 0xff:#04x}"


def table(rows):
    head = ["doubled", "wire_scale", "training", "tcode/trim/deskew/gate", "errors", "gap_ps", "lane_margin_ps",
            "margin_ps", "gap_after_offset_ps", "model_gap_ps", "model lane margin", "failure or note"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        if row["training_failed"] == "":
            training_text = "-"
        elif row["training_failed"] == "1":
            training_text = (f"failed: {flag_text(int(row['training_flags']))}" if row["training_flags"]
                             else "failed")
        else:
            training_text = "passed"
        codes = "-" if row["tcode"] == "" else (f"{row['tcode']}/{row['trim']}/{row['deskew']}/"
                                                f"{row['gate_cycle']}.{row['gate_fine']}")
        mark = " (held)" if row["model_codes"] == "held" else ""
        model = [cell(row[key]) + (mark if row[key] else "") for key in MODEL_FIGURES[:3] + MODEL_FIGURES[4:]]
        values = [row["doubled"], row["wire_scale"], training_text, codes, cell(row["errors"], 0), cell(row["gap_ps"]),
                  cell(row["lane_margin_ps"]), *model, row["failure"] or row["note"] or "-"]
        lines.append("| " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def finite(value):
    try:
        number = float(value)
    except ValueError:
        return math.nan
    return number if math.isfinite(number) else math.nan


def plot(rows, path, out, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    positions = range(len(rows))
    series = [("gap_ps", "lane gap", "tab:blue", "o"), ("lane_margin_ps", "lane sampling margin", "tab:green", "s"),
              ("model_gap_ps", "model gap", "tab:orange", "^"),
              ("lane_prediction_margin_ps", "model's lane margin", "tab:olive", "D"),
              ("gap_after_offset_ps", "model gap after offset", "tab:red", "v")]
    for key, label, colour, marker in series:
        values = [finite(row[key]) for row in rows]
        if all(math.isnan(value) for value in values):
            label += " (closed or missing)"
        axis.plot(positions, values, marker=marker, color=colour, linewidth=0.8, markersize=4, label=label)
    for index, row in enumerate(rows):
        if row["exit_code"] not in ("", "0"):
            axis.axvspan(index - 0.4, index + 0.4, color="tab:red", alpha=0.15, linewidth=0)
        elif row["training_failed"] == "1":
            axis.axvspan(index - 0.4, index + 0.4, color="tab:gray", alpha=0.2, linewidth=0)
    axis.axhline(0, color="black", linewidth=0.6)
    labels = [f"{row['doubled']}\n{cell(row['errors'], 0)} err" for row in rows]
    axis.set_xticks(list(positions), labels, rotation=60, fontsize=6)
    axis.set_ylabel("ps")
    digests = ", ".join(sorted({row["inputs"] for row in rows if row["inputs"]})) or "unknown"
    axis.set_title(f"make wire-sweep at {corner}, transistor lane and model, inputs {digests}\n"
                   "grey: training failed, model at the held codes; red: run failed", fontsize=7)
    axis.legend(fontsize=6, ncol=2, loc="best")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default=str(ROOT / "build/wire_sweep"), help="sweep folder, one folder a case")
    parser.add_argument("--plot", help="margin scan PNG (default: OUT/wire_sweep.png)")
    parser.add_argument("--cases", help="comma list of case names to run (default: all)")
    parser.add_argument("--redraw", action="store_true", help="read the case folders again without running")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    cases = CASES
    if args.cases:
        names = args.cases.split(",")
        unknown = [name for name in names if name not in {case.name for case in CASES}]
        if unknown:
            raise SystemExit(f"no case named {', '.join(unknown)}")
        cases = [case for case in CASES if case.name in names]

    if not args.redraw:
        environment = dict(os.environ)
        environment["PATH"] = slot_path(out) + os.pathsep + environment["PATH"]
        environment = {key: value for key, value in environment.items() if not key.startswith("SIGNOFF_")}
        print(f"inputs {inputs_digest()}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(RUNS) as pool:
            jobs = [pool.submit(run_case, case, args.corner, out, environment) for case in cases]
            for job in jobs:
                job.result()

    rows = [parse_case(case, out) for case in CASES]
    write_csv(rows, out / "sweep.csv")
    text = table(rows)
    (out / "sweep.md").write_text(f"Run folder: {out}\n\n" + text)
    print(text, end="")
    digests = {row["inputs"] for row in rows if row["inputs"]}
    if len(digests) > 1:
        print(f"note: the netlists, decks or logic binary changed during the sweep ({', '.join(sorted(digests))})",
              file=sys.stderr)
    plot(rows, Path(args.plot) if args.plot else out / "wire_sweep.png", out, args.corner)
    chosen = {case.name for case in cases}
    missing = [row["case"] for row in rows if row["case"] in chosen and row["failure"] == "not run"]
    failed = [row["case"] for row in rows if row["case"] in chosen and row["failure"] and row["case"] not in missing]
    if missing:
        print(f"not run: {', '.join(missing)}", file=sys.stderr)
    if failed:
        print(f"cases that failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed or missing or len(digests) > 1 else 0


if __name__ == "__main__":
    sys.exit(main())
