"""Training by the RTL on the model's pass tables, through the logic bench's binary."""

import csv
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "logic" / "umari_logic_bench"
CLK_GHZ = 2.0
TIMEOUT_S = 300
LINES = 8
BOOST_CODES = 4
TABLES = ("pass.hex", "pattern.hex", "directed.hex", "trim.hex", "gate.hex")
# Training steps in order; the last is the trip code again with the deskew again
STEPS = ("gate", "trip", "trim", "deskew", "boost", "final")

KEYS = ["training_cycles", "tcode", "tcode_first", "trim",
        *[f"deskew{line}" for line in range(LINES)],
        "gate_cycle", "gate_fine", "boost", "flags", "failed", "lane_faults",
        *[f"{step}_cycles" for step in STEPS]]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class TrainingError(RuntimeError):
    pass


def parse(text):
    """The binary's `name = integer` lines as the training result; anything else fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise TrainingError(f"line {number} of the training output is not `name = integer`: {line!r}")
        key, value = match.group(1), int(match.group(2))
        if key not in KEYS:
            raise TrainingError(f"unknown figure {key!r} in the training output")
        if key in found:
            raise TrainingError(f"figure {key!r} printed twice")
        found[key] = value
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise TrainingError(f"the training output has no {', '.join(missing)}")
    if found["failed"] not in (0, 1):
        raise TrainingError(f"failed must be 0 or 1, not {found['failed']}")
    if found["training_cycles"] <= 0:
        raise TrainingError("training took no clk cycle")
    if not 0 <= found["boost"] < BOOST_CODES:
        raise TrainingError(f"boost must be a code 0 to {BOOST_CODES - 1}, not {found['boost']}")
    steps = {step: found[f"{step}_cycles"] for step in STEPS}
    if any(cycles < 0 for cycles in steps.values()):
        raise TrainingError("a step took a negative number of cycles")
    if sum(steps.values()) > found["training_cycles"]:
        raise TrainingError(f"the steps add up to {sum(steps.values())} cycles, more than the "
                            f"training's {found['training_cycles']}")
    return {
        "training_cycles": found["training_cycles"],
        "training_us": found["training_cycles"] / (CLK_GHZ * 1e3),
        "tcode": found["tcode"],
        "tcode_first": found["tcode_first"],
        "trim": found["trim"],
        "deskew": [found[f"deskew{line}"] for line in range(LINES)],
        "gate_cycle": found["gate_cycle"],
        "gate_fine": found["gate_fine"],
        "boost": found["boost"],
        "step_us": {step: cycles / (CLK_GHZ * 1e3) for step, cycles in steps.items()},
        "flags": found["flags"],
        "failed": bool(found["failed"]),
        "lane_faults": found["lane_faults"],
    }


def train(tables_folder, run_folder, binary=BINARY):
    """Runs the logic's training on the tables of every boost code in tables_folder/boost0 to
    boost3 and returns the trained codes; the trace goes to run_folder/trace.csv."""
    binary, tables_folder, run_folder = Path(binary), Path(tables_folder), Path(run_folder)
    if not binary.is_file():
        raise TrainingError(f"{binary} is missing: build it with `make build/logic/umari_logic_bench`")
    for code in range(BOOST_CODES):
        for name in TABLES:
            if not (tables_folder / f"boost{code}" / name).is_file():
                raise TrainingError(f"{tables_folder / f'boost{code}' / name} is missing")
    run_folder.mkdir(parents=True, exist_ok=True)
    trace = run_folder / "trace.csv"

    try:
        done = subprocess.run([str(binary), "train", str(tables_folder), str(trace)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TrainingError(f"training ran past {TIMEOUT_S} s") from None
    (run_folder / "training.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrainingError(f"{binary.name} exited {done.returncode}: {done.stderr.strip()[-400:]}")

    result = parse(done.stdout)
    if result["lane_faults"]:
        raise TrainingError(f"the bench lane reported {result['lane_faults']} faults (see {run_folder})")
    if not trace.is_file():
        raise TrainingError(f"{trace} was not written")
    return result


def trace_plot(csv_path, png_path, title):
    """Codes and errors of every training burst against time, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise TrainingError(f"{csv_path} holds no burst")
    time_us = [int(row["cycle"]) / (CLK_GHZ * 1e3) for row in rows]

    figure, (codes, errors) = plt.subplots(2, 1, figsize=(5, 3.2), dpi=80, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    codes.plot(time_us, [int(row["tcode"]) for row in rows], ".", markersize=2, label="tcode")
    codes.plot(time_us, [int(row["trim"]) for row in rows], ".", markersize=2, label="trim")
    codes.plot(time_us, [int(row["deskew0"]) for row in rows], ".", markersize=2, label="deskew 0")
    codes.plot(time_us, [8 * int(row["gate_cycle"]) + int(row["gate_fine"]) for row in rows], ".",
               markersize=2, label="gate 8k+f")
    codes.plot(time_us, [int(row["boost"]) for row in rows], ".", markersize=2, label="boost")
    codes.set_ylabel("code")
    codes.legend(fontsize=6, ncol=5, loc="upper right")
    codes.set_title(title, fontsize=9)
    codes.grid(alpha=0.3)
    errors.plot(time_us, [int(row["errors"]) for row in rows], ".", markersize=2, color="tab:red")
    errors.set_ylabel("bit errors")
    errors.set_xlabel("training time (us)")
    errors.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, pil_kwargs={"optimize": True})
    plt.close(figure)
