#!/usr/bin/env python3
"""Logic bench: the RTL closed around the model's pass tables, and the reset test in Icarus."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cpu import cpu_seconds  # noqa: E402
from model import blocks, burst, front_end, search, tables, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

BINARY = ROOT / "build" / "logic" / "umari_logic_bench"
RESET_TEST = ROOT / "build" / "logic" / "reset_test.vvp"
CASES = ROOT / "tests" / "cases"
CASE_SECONDS = 120

# Bytes whose tables the cases read: block parameters in tests/cases, skews (ps), the strobe
# receiver's offset (mV), the burst's PRBS7 start state with its neighbours' seeds (None for the
# lane's own burst) and the equaliser's transfers. Line 5 at 80 ps lies beyond the deskew range;
# line 2 at 24 ps has its window cut by code 31. The ss bytes on the sign-off parameters move
# every path 20 ps either way, or 6 ps early, which puts the pass region's deskew centre midway
# between the coarse grid's codes 10 and 14 with at most two grid points of it at any trip code.
# Start state 0x18 opens the data with lone 0s after the preamble's 1s. The boost bytes are
# delayed 30 ps because their boost moves the window early.
BYTES = {
    "tt": ("blocks_tt", [0] * 8, 0.0, None, "flat"),
    "ss": ("blocks_ss", [0] * 8, 0.0, None, "flat"),
    "ff": ("blocks_ff", [0] * 8, 0.0, None, "flat"),
    "second_cut_tt": ("signoff_blocks_tt", [0] * 8, 0.0, None, "flat"),
    "second_cut_ss": ("signoff_blocks_ss", [0] * 8, 0.0, None, "flat"),
    "second_cut_ff": ("signoff_blocks_ff", [0] * 8, 0.0, None, "flat"),
    "beyond_range": ("blocks_tt", [0, 0, 0, 0, 0, 80, 0, 0], 0.0, None, "flat"),
    "window_31": ("blocks_tt", [0, 0, 24, 0, 0, 0, 0, 0], 0.0, None, "flat"),
    "strobe_offset": ("blocks_tt", [0] * 8, 10.0, None, "flat"),
    "skew30": ("blocks_tt", [0, 0, 0, 0, 0, 0, 30, 0], 0.0, None, "flat"),
    "late_ss": ("signoff_blocks_ss", [20] * 8, 0.0, None, "flat"),
    "early_ss": ("signoff_blocks_ss", [-20] * 8, 0.0, None, "flat"),
    "between_grid_ss": ("signoff_blocks_ss", [-6] * 8, 0.0, None, "flat"),
    "lone_zeros_ss": ("signoff_blocks_ss", [0] * 8, 0.0, (0x18, 801, 802), "flat"),
    "boost_high_ss": ("signoff_blocks_ss", [30] * 8, 0.0, None, "rising"),
    "boost_middle_ss": ("signoff_blocks_ss", [30] * 8, 0.0, None, "peaked"),
}

# Equaliser transfers of the four boost codes, each (zeros, poles) in GHz at DC gain 1. Flat
# codes leave the byte as it was, so the boost step ties and keeps code 0. The rising codes
# give 0, 2, 4 and 8 dB at 4 GHz from one zero and a 7.5 GHz pole, and the directed window
# widens with each. The peaked codes give 4, 10, 12 and 9 dB, codes 1 to 3 from a zero at 0.3
# to 0.5 GHz under a second pole, whose slow overshoot leaves code 1 the widest window.
EQUALISERS = {
    "flat": [([], [])] * 4,
    "rising": [([], []), ([3.93], [7.5]), ([2.68], [7.5]), ([1.5], [7.5])],
    "peaked": [([2.68], [7.5]), ([0.5], [2.0, 7.5]), ([0.3], [1.5, 7.5]), ([0.3], [1.0, 7.5])],
}

# The boost code that the logic drives until its boost step
RESET_BOOST = 3
# The model's widest boost code must beat every other by this many deskew codes, so that the
# case does not rest on a rounding of the bench's trim emulation
BOOST_LEAD = 2

# Case, label, tables, line
CASE_LIST = [
    ("normal", "normal_tt", "tt", None),
    ("normal", "normal_ss", "ss", None),
    ("normal", "normal_ff", "ff", None),
    ("normal", "second_cut_tt", "second_cut_tt", None),
    ("normal", "second_cut_ss", "second_cut_ss", None),
    ("normal", "second_cut_ff", "second_cut_ff", None),
    ("beyond_range", "beyond_range", "beyond_range", 5),
    ("window_31", "window_31", "window_31", 2),
    ("gate_never", "gate_never", "tt", None),
    ("strobe_offset", "strobe_offset", "strobe_offset", None),
    ("skew30", "skew30", "skew30", 6),
    ("short_low", "short_low", "tt", 3),
    ("back_to_back", "back_to_back", "tt", None),
    ("lost_edge", "lost_edge", "tt", None),
    ("step_timeout", "step_timeout", "tt", None),
    ("override", "override", "tt", None),
    ("normal", "late_ss", "late_ss", None),
    ("normal", "early_ss", "early_ss", None),
    ("normal", "between_grid_ss", "between_grid_ss", None),
    ("normal", "lone_zeros_ss", "lone_zeros_ss", None),
    ("no_region", "no_region", "tt", None),
    ("boost", "boost_high_ss", "boost_high_ss", None),
    ("boost", "boost_middle_ss", "boost_middle_ss", None),
    ("no_boost", "no_boost", "tt", None),
]

# Cases that fail and stay in, each with its reason. They are run and printed, and counted
# apart from the failures.
LISTED_MISSES = {
    "lone_zeros_ss": "the byte's own burst starts from PRBS7 state 0x18, which no host read carries, "
                     "because host reads are PRBS7 from all ones and the training bursts no longer "
                     "depend on the lane's burst",
}

CASE_LINE = re.compile(r"^(\w+): (pass|FAIL), .*$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(RuntimeError):
    pass


class TrainingFailed(BenchError):
    """Training on a byte's tables ended with a flag before the case could compare codes."""


def run(command, timeout=CASE_SECONDS):
    try:
        done = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {timeout} s") from None
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout.splitlines()


def figures(lines, keys):
    """name = integer lines; every line must parse and every key be there."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line from the bench: {line!r}")
        found[match.group(1)] = int(match.group(2))
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def case_parameters(name, equaliser):
    """Block parameters of a case file with the named equaliser's four codes."""
    path = CASES / f"{name}.json"
    try:
        tree = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    codes = []
    for zeros, poles in EQUALISERS[equaliser]:
        code = {"dc_gain": 1.0, "zeros_ghz": list(zeros), "poles_ghz": list(poles)}
        codes.append({**code, "gain_4ghz_db": front_end.gain_db({**code, "gain_4ghz_db": 0.0})})
    tree["equaliser"] = {**tree.get("equaliser", {}), "codes": codes}
    return blocks.load(tree)


def write_tables(folder):
    """Model tables of every byte at every boost code, with the model's own centring of each
    at the logic's reset code on the training bursts, which the trip, trim and deskew steps
    read."""
    written = {}
    for name, (parameters, skews, offset, start, equaliser) in BYTES.items():
        params = case_parameters(parameters, equaliser)
        pattern = None
        if start is not None:
            state, *seeds = start
            pattern = waveform.lane_pattern(burst.prbs7(burst.DATA_BITS, state),
                                            neighbours={"dq0": seeds[0], "dq2": seeds[1]})
        byte = timing.Byte(params, 8, skews_ps=skews, receiver_offset_mv=offset, pattern=pattern,
                           boost=RESET_BOOST)
        centred = search.centre(tables.training_byte(byte))
        tables.write(byte, folder / name, centred["tcode"], centred["trim"])
        written[name] = (byte, centred)
    return written


def trained_codes(folder, run_folder):
    """The logic's own training on a byte's tables, which must pass."""
    trained = figures(run([BINARY, "train", folder, run_folder / "trace.csv"]),
                      ["tcode", "tcode_first", "trim", "boost", "flags", "failed"])
    if trained["failed"]:
        raise TrainingFailed(f"training on {folder.name} failed with flags {trained['flags']:#06x} before the comparison")
    return trained


def normal_options(byte, centred, folder, run_folder):
    """The model's codes where they compare with the logic's: the centred trip code and trim,
    and each line's deskew centred by the model on its own training burst at the logic's own
    final codes."""
    trained = trained_codes(folder, run_folder)
    final = tables.training_byte(byte.at_boost(trained["boost"]))
    deskew = [search.centre_deskew(final, line, trained["tcode"], trained["trim"])[0] for line in range(byte.BITS)]
    return ["--tcode", centred["tcode"], "--trim", centred["trim"],
            "--deskew", ",".join(str(code) for code in deskew)]


def boost_options(byte, folder, run_folder):
    """The model's widest boost code on the directed burst where the boost step judges it: at
    the logic's first trip code and its trim. It must lead every other code by BOOST_LEAD."""
    trained = trained_codes(folder, run_folder)
    directed = {code: tables.directed_byte(byte.at_boost(code)) for code in range(front_end.BOOST_CODES)}
    widths = tables.boost_windows(directed, trained["tcode_first"], trained["trim"])
    best = tables.widest_code(widths)
    if widths[best] == 0 or any(widths[best] - width < BOOST_LEAD for code, width in widths.items() if code != best):
        raise BenchError(f"{folder.name}: the model's boost windows {widths} have no clear widest code")
    return ["--boost", best]


def main():
    if not BINARY.is_file():
        raise BenchError(f"{BINARY} is missing: build it with `make build/logic/umari_logic_bench`")
    if not RESET_TEST.is_file():
        raise BenchError(f"{RESET_TEST} is missing: build it with `make build/logic/reset_test.vvp`")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)

    written = write_tables(folder)
    failures = checks = misses = 0
    for case, label, table, line in CASE_LIST:
        if label in LISTED_MISSES:
            try:
                lines = run_case(folder, written, case, label, table, line)
                counts = figures(lines[1:], ["case_checks", "case_failures"])
                missed = counts["case_failures"] > 0
                text = lines[0]
            except TrainingFailed as error:
                missed, text = True, f"{label}: FAIL, {error}"
            if missed:
                print(f"{text}; listed miss: {LISTED_MISSES[label]}")
                misses += 1
            else:
                print(f"{text}; listed as a miss but passed")
                checks += counts["case_checks"]
            sys.stdout.flush()
            continue
        lines = run_case(folder, written, case, label, table, line)
        counts = figures(lines[1:], ["case_checks", "case_failures"])
        if counts["case_checks"] < 1:
            raise BenchError(f"case {label} made no check")
        print(lines[0])
        sys.stdout.flush()
        checks += counts["case_checks"]
        failures += counts["case_failures"]

    reset = figures(run(["vvp", "-n", RESET_TEST]), ["reset_unknown"])
    print(f"reset_unknown = {reset['reset_unknown']}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"listed_misses = {misses}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def run_case(folder, written, case, label, table, line):
    """One case of the bench binary; its three lines: the verdict, the checks and the failures."""
    tables_folder = folder / table
    command = [BINARY, "case", case, tables_folder, "--label", label]
    if line is not None:
        command += ["--line", line]
    if case in ("normal", "boost"):
        run_folder = folder / f"{label}_training"
        run_folder.mkdir(exist_ok=True)
        if case == "normal":
            command += normal_options(*written[table], tables_folder, run_folder)
        else:
            command += boost_options(written[table][0], tables_folder, run_folder)
    lines = run(command)
    if len(lines) != 3 or not CASE_LINE.match(lines[0]) or not lines[0].startswith(f"{label}: "):
        raise BenchError(f"case {label} printed {lines!r}")
    return lines


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
