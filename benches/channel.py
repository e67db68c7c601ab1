#!/usr/bin/env python3
"""Channel bench: loss, crosstalk, pulse response and static swings in ngspice."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cpu import cpu_seconds  # noqa: E402
from model import channel as model  # noqa: E402

CHANNEL_FILES = ("channel_8db", "channel_8db_coupled", "channel_10db")
CHECK_FREQUENCY = 4e9
Z0 = 50

PULSE_START = 50e-12
PULSE_WIDTH = 125e-12
PULSE_EDGE = 25e-12
AC_STEP = 25e6
AC_POINTS = 1601
TRAN_STOP = 4e-9
TRAN_STEP = 0.5e-12

DONE = "channel_bench_done"
LOG_ERRORS = re.compile(
    r"error|abort|fatal|singular|timestep too small|no such vector|not found|cannot|"
    r"unknown|undefined|failed|\bnan\b", re.IGNORECASE)

# The netlist must not disagree with the generator's own model by more than this.
MODEL_TOLERANCE_DB = 0.05


class BenchError(Exception):
    pass


# Reading ngspice output

def check_log(text, name="ngspice"):
    if not text.strip():
        raise BenchError(f"{name}: empty log")
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise BenchError(f"{name}: {line.strip()}")
    if DONE not in text:
        raise BenchError(f"{name}: run did not finish")


def read_wrdata(path, names, complex_values=False, min_rows=1):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows:
        raise BenchError(f"{path.name}: {max(len(lines) - 1, 0)} rows, expected {min_rows}")
    header = lines[0].split()
    width = 2 if complex_values else 1
    expected = [header[0]] + [name for name in names for _ in range(width)]
    if [token.lower() for token in header] != [token.lower() for token in expected]:
        raise BenchError(f"{path.name}: columns {header}, expected {expected}")
    try:
        rows = [[float(token) for token in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path.name}: truncated row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: value not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        first = 1 + width * index
        if complex_values:
            columns[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            columns[name] = data[:, first]
    return columns


# Measurements

def s21_db(freq, far_voltage, at=CHECK_FREQUENCY):
    """S21 in dB from the far-end voltage of a 1 V source behind Z0 into a Z0 load."""
    freq = np.asarray(freq, dtype=float)
    far_voltage = np.asarray(far_voltage, dtype=complex)
    if freq.ndim != 1 or freq.shape != far_voltage.shape or freq.size < 2:
        raise BenchError("frequency and voltage must be matching vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(far_voltage))):
        raise BenchError("ac result not finite")
    if np.any(np.diff(freq) <= 0):
        raise BenchError("frequencies must rise")
    if not freq[0] <= at <= freq[-1]:
        raise BenchError(f"{at:g} Hz is outside the sweep")
    upper = min(max(int(np.searchsorted(freq, at)), 1), freq.size - 1)
    pair = slice(upper - 1, upper + 1)
    magnitude = np.abs(2 * far_voltage[pair])
    if np.any(magnitude <= 0):
        raise BenchError(f"no transmission near {at:g} Hz")
    return float(np.interp(at, freq[pair], 20 * np.log10(magnitude)))


def worst_fext(*values_db):
    if not values_db or not all(np.isfinite(values_db)):
        raise BenchError("crosstalk missing")
    return max(values_db)


def pulse_error_pct(time, wave, reference_time, reference):
    """Largest difference of a simulated pulse from its reference, in % of the reference peak."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.shape != wave.shape or reference_time.shape != reference.shape:
        raise BenchError("pulse and its times must be matching vectors")
    if time.size < 10 or reference.size < 10:
        raise BenchError("pulse too short")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(reference))):
        raise BenchError("pulse not finite")
    peak_index = int(np.argmax(np.abs(reference)))
    peak = abs(reference[peak_index])
    if peak <= 0:
        raise BenchError("reference pulse is empty")
    window = (reference_time >= time[0]) & (reference_time <= time[-1])
    if not window[peak_index] or reference_time[peak_index] > time[-1] - 2 * PULSE_WIDTH:
        raise BenchError("simulation ends before the pulse has passed")
    simulated = np.interp(reference_time[window], time, wave)
    return float(100 * np.max(np.abs(simulated - reference[window])) / peak)


def swing_mv(rail, pad):
    if not (np.isfinite(rail) and np.isfinite(pad)):
        raise BenchError("static level not finite")
    if rail <= 0 or not 0 <= pad <= rail:
        raise BenchError(f"pad at {pad:g} V against a rail of {rail:g} V")
    return 1000.0 * (rail - pad)


# Decks

def _includes(header, netlist):
    paths = [header, netlist]
    paths += [ROOT / "build" / "channel" / f"{name}.spice" for name in CHANNEL_FILES]
    paths.append(ROOT / "spice" / "bench_dram.spice")
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"{path}: missing")
    return "".join(f".include {Path(path).resolve()}\n" for path in paths)


def _ports(prefix):
    return [f"{prefix}_{end}_{line}" for end in ("near", "far") for line in "avb"]


def loss_deck(includes):
    lines = ["* Channel bench: loss and far-end crosstalk, 50 ohm ports", includes]
    for tag, name in (("8", "channel_8db"), ("10", "channel_10db")):
        lines += [f"Vin{tag} src{tag} 0 dc 0 ac 1", f"Rin{tag} src{tag} in{tag} {Z0}",
                  f"Xline{tag} in{tag} out{tag} {name}", f"Rout{tag} out{tag} 0 {Z0}"]
    for neighbour in "ab":
        ports = _ports(neighbour)
        driven = f"{neighbour}_near_{neighbour}"
        lines += [f"Vin{neighbour} src{neighbour} 0 dc 0 ac 1",
                  f"Rin{neighbour} src{neighbour} {driven} {Z0}",
                  f"Xcoupled{neighbour} {' '.join(ports)} channel_8db_coupled"]
        lines += [f"Rport{neighbour}{index} {port} 0 {Z0}"
                  for index, port in enumerate(ports) if port != driven]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 481 0 12e9",
        "wrdata loss.dat v(out8) v(out10) v(a_far_v) v(b_far_v)",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(includes):
    rise = PULSE_START + PULSE_EDGE
    fall = PULSE_START + PULSE_WIDTH
    source = (f"pwl(0 0 {PULSE_START:g} 0 {rise:g} 1 {fall:g} 1 {fall + PULSE_EDGE:g} 0)")
    lines = [
        "* Channel bench: pulse response of the 8 dB channel and its S21",
        includes,
        f"Vin src 0 dc 0 ac 1 {source}",
        f"Rin src near {Z0}",
        "Xline near far channel_8db",
        f"Rout far 0 {Z0}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {AC_POINTS} 0 {AC_STEP * (AC_POINTS - 1):g}",
        "wrdata pulse_ac.dat v(far)",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "wrdata pulse_tran.dat v(far)",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def swing_deck(includes):
    lines = ["* Channel bench: static swings, bench DRAM through the 8 dB channel", includes,
             "Von on 0 1"]
    for tag, r_on in (("data", 90), ("strobe", 180)):
        lines += [
            f"Vddq_{tag} vddq_{tag} 0 {{vdd}}",
            f"Xdriver_{tag} dram_{tag} on dram_driver r_on={r_on}",
            f"Xline_{tag} dram_{tag} pad_{tag} channel_8db",
            f"Xterm_{tag} pad_{tag} rx_{tag} 0 vddq_{tag} 0 termination",
        ]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "wrdata swing.dat v(vddq_data) v(pad_data) v(vddq_strobe) v(pad_strobe)",
        f"echo {DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for stale in folder.glob(f"{name}*.dat"):
        stale.unlink()
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=err, stdin=subprocess.DEVNULL).returncode
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    err_text = (folder / f"{name}.err").read_text(errors="replace")
    if status:
        raise BenchError(f"{name}: ngspice exited with {status}, see {name}.log")
    check_log(log_text, name)
    for line in err_text.splitlines():
        if LOG_ERRORS.search(line):
            raise BenchError(f"{name}: {line.strip()}")


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = Path(os.environ[key])
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    netlist = values["SIGNOFF_NETLIST"]
    if not netlist.is_file() or not re.search(r"^\.subckt\s+termination\b",
                                              netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{netlist}: no termination subcircuit")
    return values


def measure():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    includes = _includes(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    results = {}

    # Loss and crosstalk
    run_ngspice(folder, "loss", loss_deck(includes))
    ac = read_wrdata(folder / "loss.dat", ["v(out8)", "v(out10)", "v(a_far_v)", "v(b_far_v)"],
                     complex_values=True, min_rows=481)
    freq = ac["scale"]
    results["loss_db"] = -s21_db(freq, ac["v(out8)"])
    fext = [s21_db(freq, ac[name]) for name in ("v(a_far_v)", "v(b_far_v)")]
    results["fext_db"] = worst_fext(*fext)

    expected = model.insertion_loss_db(model.design()["channel_8db"])[0]
    if abs(results["loss_db"] - expected) > MODEL_TOLERANCE_DB:
        raise BenchError(f"ngspice loss {results['loss_db']:.3f} dB against the model's "
                         f"{expected:.3f} dB: rerun model/channel.py --out build/channel")

    # Pulse against the inverse FFT of S21
    run_ngspice(folder, "pulse", pulse_deck(includes))
    spectrum = read_wrdata(folder / "pulse_ac.dat", ["v(far)"], complex_values=True,
                           min_rows=AC_POINTS)
    wave = read_wrdata(folder / "pulse_tran.dat", ["v(far)"], min_rows=100)
    reference_time, reference = model.response_from_s21(
        spectrum["scale"], 2 * spectrum["v(far)"], PULSE_WIDTH, PULSE_EDGE, PULSE_START)
    keep = reference_time <= TRAN_STOP
    results["pulse_error_pct"] = pulse_error_pct(wave["scale"], wave["v(far)"],
                                                 reference_time[keep], reference[keep])

    results["loss_10db_db"] = -s21_db(freq, ac["v(out10)"])

    # Static swings
    run_ngspice(folder, "swing", swing_deck(includes))
    names = ["v(vddq_data)", "v(pad_data)", "v(vddq_strobe)", "v(pad_strobe)"]
    static = read_wrdata(folder / "swing.dat", names)
    results["data_swing_mv"] = swing_mv(static["v(vddq_data)"][0], static["v(pad_data)"][0])
    results["strobe_swing_mv"] = swing_mv(static["v(vddq_strobe)"][0], static["v(pad_strobe)"][0])
    return results


def main():
    try:
        results = measure()
    except (BenchError, ValueError, OSError) as error:
        print(f"channel bench: {error}", file=sys.stderr)
        return 1
    formats = {
        "loss_db": "{:.3f}",
        "fext_db": "{:.3f}",
        "pulse_error_pct": "{:.3f}",
        "loss_10db_db": "{:.3f}",
        "data_swing_mv": "{:.2f}",
        "strobe_swing_mv": "{:.2f}",
    }
    for name, form in formats.items():
        print(f"{name} = {form.format(results[name])}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
