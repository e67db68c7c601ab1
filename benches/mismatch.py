"""Seeded threshold mismatch of the comparator with its equaliser, and of the strobe receiver."""

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

# Every unit device draws its own threshold shift with this sigma, whatever its size.
SIGMA_V = 0.010
# Sample s of a run uses numpy.random.default_rng(SEEDS[s]).
SEEDS = tuple(range(1, 33))

COMPARATOR = "comparator"
TRIP_BIAS = "trip_bias"
RECEIVER = "strobe_receiver"
TRIP_CODE = 16
RECEIVER_TRIM = 16

# Each comparator is drawn with its own drawn equaliser at this code, as it sits in the lane.
# The equaliser's drive returns the comparator's strobe low-pass capacitor, so no DC path joins
# them; the draw shows that the equaliser's devices leave the trip point where it is.
EQUALISER = "equaliser"
EQUALISER_BOOST = 3
STROBE_LOWPASS = "{6.5f*cap_scale}"

# Comparator ramps
STROBE_LEVEL = 0.64
SEARCH_HALF_RANGE = 0.15
SEARCH_RATE = 150e6
COARSE_HALF_RANGE = 0.08
COARSE_RATE = 100e6
FINE_HALF_RANGE = 0.01
FINE_RATE = 10e6
# long enough for the delay chain to settle after the gate rises at the slow corner
RAMP_SETTLE = 400e-12
GATE_RISE = 10e-12
# 20 ps gave up on a time step at the gate edge once trip_bias and the light matched delay were in
RAMP_STEP = 10e-12
# Comparators a deck, and decks at once. With all 65 second-cut comparators in one deck the
# operating point fell back on gmin stepping and took 14 minutes; eight a deck take seconds.
COMPARATORS_PER_DECK = 8
DECK_WORKERS = 4

# Receiver sweeps and edge shift; inputs centred below vdd as the toggling strobe at rx
RECEIVER_COMMON = 0.06
SWEEP_HALF_RANGE = 0.06
SWEEP_STEP = 0.25e-3
SHIFT_TEST_V = 0.005
STROBE_FREQUENCY = 4e9
STROBE_AMPLITUDE = 0.03
SHIFT_SETTLE = 0.5e-9
SHIFT_STOP = 1.5e-9
SHIFT_STEP = 2e-12

DONE = "mismatch_run_done"
LOG_FAILURES = re.compile(
    r"^\s*error|simulation aborted|timestep too small|doanalyses:.*failed|run simulation\(s\) "
    r"aborted|solution failed|unknown parameter|no such vector",
    re.IGNORECASE | re.MULTILINE)


class MismatchError(Exception):
    pass


# Netlist text

def _logical_end(lines, index):
    """Index of the last physical line of the statement starting at index."""
    end = index
    while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
        end += 1
    return end


def _statement(lines, start, end):
    return " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:end + 1]])


def subckt_span(netlist_text, cell):
    """First and last line index of a subcircuit, .subckt and .ends included."""
    lines = netlist_text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                start = index
        elif keyword == ".subckt":
            raise MismatchError(f"subcircuit {cell} holds a nested .subckt, which is not supported")
        elif keyword == ".ends":
            return start, index
    if start is None:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    raise MismatchError(f"subcircuit {cell} has no .ends")


def subckt_ports(netlist_text, cell):
    lines = netlist_text.splitlines()
    start, _ = subckt_span(netlist_text, cell)
    ports = []
    for word in _statement(lines, start, _logical_end(lines, start)).split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return ports


def _instance_cell(statement):
    words = [word for word in statement.split()[1:]
             if "=" not in word and word.lower() != "params:"]
    if not words:
        raise MismatchError(f"instance without a subcircuit: {statement.strip()}")
    return words[-1]


def _device_statements(netlist_text, cell):
    """(first line, last line, kind, statement) of every device and instance in a subcircuit."""
    lines = netlist_text.splitlines()
    start, stop = subckt_span(netlist_text, cell)
    found = []
    index = _logical_end(lines, start) + 1
    while index < stop:
        line = lines[index]
        end = _logical_end(lines, index)
        first = line.lstrip()[:1].lower()
        if first in ("n", "x"):
            found.append((index, end, first, _statement(lines, index, end)))
        index = end + 1
    return found


def device_count(netlist_text, cell):
    """Unit devices in a subcircuit, those of the subcircuits it instantiates included."""
    total = 0
    for _, _, kind, statement in _device_statements(netlist_text, cell):
        total += 1 if kind == "n" else device_count(netlist_text, _instance_cell(statement))
    return total


def _check_device(statement):
    for word in statement.split()[1:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if key == "delvtrand":
            raise MismatchError(f"device already carries delvtrand: {statement.strip()}")
        if key == "m" and value not in ("1", "1.0"):
            raise MismatchError(f"device with m={value} would share one draw: {statement.strip()}")
    if ";" in statement or " $ " in statement:
        raise MismatchError(f"inline comment on a device line: {statement.strip()}")


def drawn_subckt(netlist_text, cell, name, shifts):
    """Copy of a subcircuit under a new name, device k given delvtrand = shifts[k] volts.

    Child subcircuits are copied too, one copy per instance, so every unit device below the
    cell takes exactly one value. Returns the text of the copies, the cell's own copy first.
    """
    shifts = np.asarray(shifts, dtype=float)
    needed = device_count(netlist_text, cell)
    if shifts.shape != (needed,):
        raise MismatchError(f"{cell} has {needed} devices, {shifts.size} shifts given")
    if not np.all(np.isfinite(shifts)):
        raise MismatchError(f"shifts for {cell} are not finite")
    text, _ = _copy(netlist_text, cell, name, shifts, 0)
    return text


def _copy(netlist_text, cell, name, shifts, used):
    lines = netlist_text.splitlines()
    start, stop = subckt_span(netlist_text, cell)
    block = lines[start:stop + 1]
    offset = start
    children = []

    header = block[0].split(None, 2)
    block[0] = " ".join([header[0], name] + header[2:])
    block[-1] = f".ends {name}"

    for first, last, kind, statement in _device_statements(netlist_text, cell):
        if kind == "n":
            _check_device(statement)
            block[last - offset] = f"{block[last - offset].rstrip()} delvtrand={shifts[used]:.6e}"
            used += 1
        else:
            child = _instance_cell(statement)
            child_name = f"{name}_{statement.split()[0].lower()}"
            child_text, used = _copy(netlist_text, child, child_name, shifts, used)
            children.append(child_text)
            pattern = re.compile(rf"(?<!\S){re.escape(child)}(?!\S)", re.IGNORECASE)
            for row in range(last, first - 1, -1):
                replaced, hits = pattern.subn(child_name, block[row - offset])
                if hits:
                    block[row - offset] = replaced
                    break
    return "\n".join(block + children) + "\n", used


def draw_shifts(seed, copies, count, sigma=SIGMA_V):
    """Threshold shifts in volts, one row per copy, all from numpy.random.default_rng(seed)."""
    return draw_stage_shifts(seed, copies, [count], sigma)[0]


def draw_stage_shifts(seed, copies, counts, sigma=SIGMA_V):
    """Shifts of several cells from one numpy.random.default_rng(seed), one array per cell.

    The first cell draws first, so its shifts are those that draw_shifts gives it alone.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, not {seed!r}")
    if copies < 1 or not counts or min(counts) < 1:
        raise MismatchError("a draw needs at least one copy and one device")
    generator = np.random.default_rng(int(seed))
    return [generator.normal(0.0, sigma, size=(copies, count)) for count in counts]


def sample_name(cell, seed, copy):
    return f"{cell}_seed{seed}_{'ab'[copy] if copy < 2 else copy}"


def drawn_cells(netlist_text, cell, seeds, copies, sigma=SIGMA_V):
    """Names and text of the drawn copies, seed by seed and copy by copy."""
    samples, text = drawn_chains(netlist_text, [cell], seeds, copies, sigma)
    return [sample[0] for sample in samples], text


def drawn_chains(netlist_text, cells, seeds, copies, sigma=SIGMA_V):
    """Drawn copies of cells that make up one sample together, seed by seed and copy by copy.

    Returns one tuple of names per sample, in the order of cells, and the text of all copies.
    """
    counts = [device_count(netlist_text, cell) for cell in cells]
    for cell, count in zip(cells, counts):
        if count == 0:
            raise MismatchError(f"subcircuit {cell} holds no devices")
    samples, texts = [], []
    for seed in seeds:
        shifts = draw_stage_shifts(seed, copies, counts, sigma)
        for copy in range(copies):
            names = tuple(sample_name(cell, seed, copy) for cell in cells)
            samples.append(names)
            texts += [drawn_subckt(netlist_text, cell, name, rows[copy])
                      for cell, name, rows in zip(cells, names, shifts)]
    names = [name for sample in samples for name in sample]
    if len(set(names)) != len(names):
        raise MismatchError("seeds repeat in one draw")
    return samples, "".join(texts)


# Results

def worst(values):
    """The value of largest magnitude, sign kept."""
    values = _finite(values, "offsets")
    return float(values[np.argmax(np.abs(values))])


def summary(values):
    values = _finite(values, "offsets")
    return {"worst": worst(values), "worst_abs": float(np.max(np.abs(values))),
            "mean": float(np.mean(values)),
            "sigma": float(np.std(values, ddof=1)) if values.size > 1 else 0.0,
            "samples": int(values.size)}


def _finite(values, what):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MismatchError(f"no {what}")
    if not np.all(np.isfinite(values)):
        raise MismatchError(f"{what} hold a value that is not finite")
    return values


def check_log(text, name, finished=True):
    """Fails on an empty log, a reported failure, or, where finished, a missing end marker."""
    if finished and not text.strip():
        raise MismatchError(f"{name}: empty ngspice log")
    failure = LOG_FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].splitlines()[0]
        raise MismatchError(f"{name}: ngspice reports '{line.strip()}'")
    if finished and DONE not in text:
        raise MismatchError(f"{name}: the run did not finish")


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MismatchError(f"{path.name} holds no data")
    header = [word.lower() for word in lines[0].split()]
    wanted = [name.lower() for name in names]
    if header[1:] != wanted:
        raise MismatchError(f"{path.name}: columns {header[1:]}, expected {wanted}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MismatchError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MismatchError(f"{path.name}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MismatchError(f"{path.name}: a value is not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(wanted)}


def crossings(scale, value, level, direction):
    """Interpolated scale values where value crosses level, rising (+1) or falling (-1)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if direction > 0 else index[~above[index + 1]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return scale[index] + fraction * (scale[index + 1] - scale[index])


def _single(found, what):
    if len(found) != 1:
        raise MismatchError(f"{what}: {len(found)} crossings where exactly one is expected")
    return float(found[0])


# Running ngspice

def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, name, deck_text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    # decks run side by side in one folder, so the shared .spiceinit is replaced whole: a deck
    # that read it half written started without the device models
    spiceinit = folder / f".spiceinit.{name}"
    spiceinit.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    os.replace(spiceinit, folder / ".spiceinit")
    for pattern in (f"{name}.dat", f"{name}_*.dat", f"{name}_op.raw"):
        for stale in folder.glob(pattern):
            stale.unlink()
    (folder / f"{name}.sp").write_text(deck_text)
    before = _cpu_children()
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=err, stdin=subprocess.DEVNULL).returncode
    cpu = _cpu_children() - before
    if status:
        raise MismatchError(f"{name}: ngspice exited with {status}, see {folder / name}.log")
    check_log((folder / f"{name}.log").read_text(errors="replace"), name)
    check_log((folder / f"{name}.err").read_text(errors="replace"), f"{name} stderr", False)
    return cpu


def connect(ports, nodes, cell):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MismatchError(f"{cell} port {', '.join(missing)} has no connection in this deck")
    return " ".join(nodes[port] for port in ports)


def _code_nodes(prefix, code, bits):
    return {f"{prefix}{bit}": ("vdd" if (code >> bit) & 1 else "0") for bit in range(bits)}


def _deck_head(title, header_path, netlist_path, drawn_path):
    return [f"* {title}", f".include {Path(header_path).resolve()}",
            f".include {Path(netlist_path).resolve()}", f".include {Path(drawn_path).resolve()}",
            "", "vdd vdd 0 {vdd}"]


# Comparator trip points

def ramp_points(low, high, rate, settle):
    """Pin held at low, then up to high and back down at the same rate."""
    span = (high - low) / rate
    return [(0.0, low), (settle, low), (settle + span, high), (settle + 2 * span, low)]


def _pwl_text(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def _pwl_value(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def _comparator_deck(name, header, netlist_path, drawn_path, ports, trip_bias_ports, cells,
                     ramps, step, guess, front_ports=None):
    """Deck of comparators on their own pin ramps. Each entry of cells names a comparator, or a
    comparator and the equaliser beside it, which the same ramp drives."""
    lines = _deck_head(f"Comparator trip points, {name}", header, netlist_path, drawn_path)
    # The read gate rises over 50 ps just after the operating point. With it high from the
    # start the operating point failed at ss, and a 10 ps edge stopped ff on a time step.
    lines += [f"vstrobe strobe 0 {STROBE_LEVEL}",
              f"vgate gate 0 pwl(0 0 {GATE_RISE:.3e} 0 {6 * GATE_RISE:.3e} {{vdd}})"]
    if trip_bias_ports is not None:
        nodes = {**_code_nodes("tcode", TRIP_CODE, 5), "vtrip": "vtrip", "vdd": "vdd", "vss": "0"}
        lines.append(f"xtrip {connect(trip_bias_ports, nodes, TRIP_BIAS)} {TRIP_BIAS}")
    outputs = []
    for index, (sample, points) in enumerate(zip(cells, ramps)):
        nodes = {"pin": f"pin{index}", "strobe": "strobe", "gate": "gate", "vtrip": "vtrip",
                 "out": f"out{index}", "boost": "0", "vdd": "vdd", "vss": "0"}
        lines.append(f"vpin{index} pin{index} 0 {_pwl_text(points)}")
        if len(sample) > 1:
            # drive_b stands for comparator B's strobe low-pass
            nodes["boost"] = f"drive{index}"
            front = {"rx": f"pin{index}", "drive_a": f"drive{index}", "drive_b": f"drive_b{index}",
                     "vdd": "vdd", "vss": "0", **_code_nodes("boost", EQUALISER_BOOST, 2)}
            lines += [f"xeq{index} {connect(front_ports, front, EQUALISER)} {sample[1]}",
                      f"cdrive_b{index} drive_b{index} 0 {STROBE_LOWPASS}"]
        lines += [f"x{index} {connect(ports, nodes, COMPARATOR)} {sample[0]}",
                  f"cout{index} out{index} 0 {{1f*cap_scale}}"]
        outputs.append(f"v(out{index})")

    # The operating point needs gmin and source stepping from a cold start, which costs as
    # much as the ramps, so every instance starts from the undrawn comparator's solution.
    if guess:
        lines.append("")
        for node, value in sorted(guess.items()):
            instance, _, inner = node.partition(".")
            if instance in ("x0", "xeq0") and inner:
                lines += [f".nodeset v({instance[:-1]}{index}.{inner})={value:.6g}"
                          for index in range(len(cells))]
            elif not node.startswith(("pin", "out", "drive")):
                lines.append(f".nodeset v({node})={value:.6g}")

    stop = max(points[-1][0] for points in ramps)
    control = ["set wr_singlescale", "set wr_vecnames"]
    if not guess:
        control += ["set filetype=ascii", "op", f"write {name}_op.raw", "destroy all"]
    control += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                f"wrdata {name}.dat {' '.join(outputs)}", f"echo {DONE}", "quit"]
    # A shunt of 1 Tohm on every node lets the cold operating point of the comparator and
    # trip_bias converge at ss; it moves the 100 kohm vtrip node by well under a microvolt.
    saves = [f".save {' '.join(outputs)}"] if guess else []
    lines += ["", ".options method=gear rshunt=1e12", *saves, ".control", *control, ".endc",
              ".end"]
    return "\n".join(lines) + "\n", outputs


def read_operating_point(path):
    """Node voltages of an ASCII raw file holding one operating point, device nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise MismatchError(f"{path.name} is not an ASCII raw file") from None
    names = [line.split()[1].lower() for line in lines[first:values_at]]
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != len(names) + 1:
        raise MismatchError(f"{path.name}: {len(words) - 1} values for {len(names)} vectors")
    nodes = {}
    for name, word in zip(names, words[1:]):
        value = float(word)
        if not np.isfinite(value):
            raise MismatchError(f"{path.name}: {name} is not finite")
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if inner and "#" not in inner and not inner.startswith("n."):
            nodes[inner] = value
    return nodes


def ramp_trip_points(time, table, outputs, ramps, vdd):
    """Pin less strobe at each output's trip point, the mean of its up and down crossings."""
    trips = []
    for output, points in zip(outputs, ramps):
        start, top = points[1][0], points[2][0]
        value = table[output.lower()]
        if np.interp(start, time, value) > vdd / 2 or value[-1] > vdd / 2:
            raise MismatchError(f"{output}: high at a ramp end, so the trip point is outside "
                                "the ramp")
        rising = crossings(time, value, vdd / 2, +1)
        falling = crossings(time, value, vdd / 2, -1)
        up = _single(rising[rising > start], f"{output} on the up ramp")
        down = _single(falling[falling > start], f"{output} on the down ramp")
        if not up < top < down:
            raise MismatchError(f"{output}: crossings out of order, so the ramp is too short "
                                "for the comparator's delay")
        trips.append(0.5 * (_pwl_value(points, up) + _pwl_value(points, down)) - STROBE_LEVEL)
    return np.array(trips)


def _comparator_run(folder, header, netlist_path, drawn_path, ports, trip_bias_ports, name, cells,
                    centres, half_range, rate, step, vdd, guess=None, front_ports=None):
    ramps = [ramp_points(STROBE_LEVEL + centre - half_range, STROBE_LEVEL + centre + half_range,
                         rate, RAMP_SETTLE) for centre in centres]
    deck, outputs = _comparator_deck(name, header, netlist_path, drawn_path, ports,
                                     trip_bias_ports, cells, ramps, step, guess, front_ports)
    try:
        cpu = run_ngspice(folder, name, deck)
    except MismatchError as error:
        # At ff a drawn comparator with its equaliser stopped on "timestep too small" near its
        # trip point at a 10 ps step and ran at 5 ps, so such a deck is run once more at half
        # the step; any other failure stands.
        if "Timestep too small" not in str(error):
            raise
        deck, outputs = _comparator_deck(name, header, netlist_path, drawn_path, ports,
                                         trip_bias_ports, cells, ramps, step / 2, guess, front_ports)
        cpu = run_ngspice(folder, name, deck)
    time, table = read_table(Path(folder) / f"{name}.dat", outputs)
    stop = ramps[0][-1][0]
    if time[-1] < 0.999 * stop:
        raise MismatchError(f"{name}: the run ended at {time[-1]:.3e} s of {stop:.3e} s")
    return ramp_trip_points(time, table, outputs, ramps, vdd), cpu


@dataclass
class ComparatorDraw:
    labels: list
    offsets_mv: list
    reference_trip_mv: float
    cpu_s: float


def _netlist_files(netlist_text, folder, cells, seeds, copies):
    """The cells and their drawn copies written into the run folder, and the samples' names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(netlist_text)
    samples, text = drawn_chains(netlist_text, cells, seeds, copies)
    drawn_path = folder / f"drawn_{cells[0]}.spice"
    drawn_path.write_text(text)
    return netlist_path, drawn_path, samples


def draw_comparator_offsets(netlist_text, header_path, run_folder, seeds=SEEDS, copies=2,
                            vdd=None, step=RAMP_STEP, front=EQUALISER):
    """Trip point of every drawn comparator less that of the undrawn one, in mV.

    Each seed gives `copies` comparators (A and B of a bit), drawn one after the other from
    numpy.random.default_rng(seed), each with its own copy of the front cell (the
    equaliser, on the same pin, its drive on the comparator's boost port), which the same
    generator draws next. With front None the comparators stand
    alone. The undrawn sample alone is ramped first to find the trip point. Then all of
    them run in decks of a few, each on its own pin ramp against a fixed strobe: a fast wide
    pass, and a slow narrow one centred on each sample's own result of the first.
    """
    vdd = _vdd(header_path, vdd)
    ports = subckt_ports(netlist_text, COMPARATOR)
    trip_bias_ports = subckt_ports(netlist_text, TRIP_BIAS) if "vtrip" in ports else None
    front_ports = subckt_ports(netlist_text, front) if front else None
    chain = (COMPARATOR, front) if front else (COMPARATOR,)
    netlist_path, drawn_path, samples = _netlist_files(netlist_text, run_folder, chain, seeds,
                                                       copies)
    cells = [chain] + samples
    names = [sample[0] for sample in samples]
    ramps = partial(_comparator_run, run_folder, header_path, netlist_path, drawn_path, ports,
                    trip_bias_ports, step=step, vdd=vdd, front_ports=front_ports)

    # A DC sweep through the trip point does not converge, so slow ramps up and down are
    # averaged instead, which also cancels the comparator's delay to first order. What is
    # left grows with the ramp rate (0.14 mV at 50 mV/ns, 0.02 mV at 10 mV/ns), hence the
    # slow second pass.
    search, cpu = ramps("search", [chain], [0.0], SEARCH_HALF_RANGE, SEARCH_RATE)
    guess = read_operating_point(Path(run_folder) / "search_op.raw")
    coarse, cpu_coarse = _in_decks(ramps, "coarse", cells, [float(search[0])] * len(cells),
                                   COARSE_HALF_RANGE, COARSE_RATE, guess)
    fine, cpu_fine = _in_decks(ramps, "fine", cells, coarse, FINE_HALF_RANGE, FINE_RATE, guess)
    offsets = 1000 * (fine[1:] - fine[0])
    _finite(offsets, "comparator offsets")
    return ComparatorDraw(names, [float(value) for value in offsets], float(1000 * fine[0]),
                          cpu + cpu_coarse + cpu_fine)


def _in_decks(ramps, name, cells, centres, half_range, rate, guess):
    """One pass of ramps over the cells, a few at a time in decks run side by side (name0,
    name1, ...); the trip points in the cells' order and the CPU seconds of all the decks."""
    groups = [list(range(first, min(first + COMPARATORS_PER_DECK, len(cells))))
              for first in range(0, len(cells), COMPARATORS_PER_DECK)]
    before = _cpu_children()
    with ThreadPoolExecutor(max_workers=DECK_WORKERS) as pool:
        jobs = [pool.submit(ramps, f"{name}{index}", [cells[i] for i in group],
                            [centres[i] for i in group], half_range, rate, guess=guess)
                for index, group in enumerate(groups)]
        trips = np.concatenate([job.result()[0] for job in jobs])
    return trips, _cpu_children() - before


def _vdd(header_path, vdd):
    if vdd is not None:
        return float(vdd)
    text = Path(header_path).read_text()
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not found:
        raise MismatchError(f"{header_path}: no .param vdd")
    return float(found.group(1))


# Strobe receiver

@dataclass
class ReceiverDraw:
    labels: list
    offsets_mv: list
    splits_mv: list
    hysteresis_mv: list
    reference_offset_mv: float
    reference_split_mv: float
    ps_per_mv: float
    cpu_s: float


def _receiver_nodes(index, ports):
    nodes = {"strobe_t": f"t{index}", "strobe_c": f"c{index}", "sl": f"sl{index}",
             "slb": f"slb{index}", "vdd": "vdd", "vss": "0",
             **_code_nodes("trim", RECEIVER_TRIM, 5)}
    return connect(ports, nodes, RECEIVER)


def _receiver_sweep_deck(name, header, netlist_path, drawn_path, ports, cell):
    lines = _deck_head(f"Strobe receiver trip points, {name}", header, netlist_path, drawn_path)
    lines += ["vshift shift 0 0",
              f"et0 t0 0 vol='vdd-{RECEIVER_COMMON}+v(shift)/2'",
              f"ec0 c0 0 vol='vdd-{RECEIVER_COMMON}-v(shift)/2'",
              f"x0 {_receiver_nodes(0, ports)} {cell}",
              "csl0 sl0 0 {1f*cap_scale}", "cslb0 slb0 0 {1f*cap_scale}"]
    limit, step = SWEEP_HALF_RANGE, SWEEP_STEP
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vshift {-limit} {limit} {step:.3e}", f"wrdata {name}_up.dat v(sl0) v(slb0)",
              f"dc vshift {limit} {-limit} {-step:.3e}", f"wrdata {name}_down.dat v(sl0) v(slb0)",
              f"echo {DONE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_crossings(path, vdd, direction):
    """Swept input at which sl and slb cross vdd/2 in a sweep up (+1) or down (-1)."""
    shift, table = read_table(path, ["v(sl0)", "v(slb0)"])
    if direction < 0:
        shift, table = shift[::-1], {name: value[::-1] for name, value in table.items()}
    if shift[0] > -0.999 * SWEEP_HALF_RANGE or shift[-1] < 0.999 * SWEEP_HALF_RANGE:
        raise MismatchError(f"{path.name}: the sweep did not cover its range")
    sl = crossings(shift, table["v(sl0)"], vdd / 2, +1)
    slb = crossings(shift, table["v(slb0)"], vdd / 2, -1)
    return _single(sl, f"{path.name} sl"), _single(slb, f"{path.name} slb")


def _receiver_shift_deck(header, netlist_path, drawn_path, ports):
    """Two undrawn receivers on the steady 4 GHz strobe, one with a small added input offset."""
    lines = _deck_head("Strobe receiver edge shift per mV of input offset", header, netlist_path,
                       drawn_path)
    omega = 2 * np.pi * STROBE_FREQUENCY
    probes = []
    for index, added in enumerate((0.0, SHIFT_TEST_V)):
        wave = f"{STROBE_AMPLITUDE}*sin({omega:.6e}*time)"
        lines += [f"bt{index} dt{index} 0 v=vdd-{RECEIVER_COMMON}+{wave}+{added / 2}",
                  f"bc{index} dc{index} 0 v=vdd-{RECEIVER_COMMON}-{wave}-{added / 2}",
                  f"rt{index} dt{index} t{index} {{40*res_scale}}",
                  f"rc{index} dc{index} c{index} {{40*res_scale}}",
                  f"x{index} {_receiver_nodes(index, ports)} {RECEIVER}",
                  f"csl{index} sl{index} 0 {{1f*cap_scale}}",
                  f"cslb{index} slb{index} 0 {{1f*cap_scale}}"]
        probes.append(f"v(sl{index})")
    lines += ["", f".save {' '.join(probes)}", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {SHIFT_STEP:.3e} {SHIFT_STOP:.6e}",
              f"wrdata shift.dat {' '.join(probes)}", f"echo {DONE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def edge_shift_ps_per_mv(time, table, probes, vdd):
    keep = time >= SHIFT_SETTLE
    time = time[keep]
    plain, offset = (table[probe.lower()][keep] for probe in probes)
    shifts = []
    for direction in (+1, -1):
        first = crossings(time, plain, vdd / 2, direction)
        second = crossings(time, offset, vdd / 2, direction)
        if len(first) < 3 or len(first) != len(second):
            raise MismatchError(f"receiver edge shift: {len(first)} and {len(second)} edges")
        moved = second - first
        if np.max(np.abs(moved)) > 0.25 / STROBE_FREQUENCY:
            raise MismatchError("receiver edge shift: edges do not pair up")
        shifts.append(abs(float(np.mean(moved))))
    return 1e12 * float(np.mean(shifts)) / (1000 * SHIFT_TEST_V)


def draw_receiver_offsets(netlist_text, header_path, run_folder, seeds=SEEDS, vdd=None,
                          measure_shift=True):
    """Untrimmed offset and sl/slb split of drawn strobe receivers at trim code 16, in mV.

    One receiver per seed. The differential input (strobe_t less strobe_c) is swept up and
    down, and each output's trip point is the mean of the inputs at its two crossings of
    vdd/2. The offset is sl's trip point, the split sl's less slb's, and the hysteresis sl's
    up crossing less its down crossing. The edge shift per mV comes from a short 4 GHz run.
    """
    vdd = _vdd(header_path, vdd)
    ports = subckt_ports(netlist_text, RECEIVER)
    netlist_path, drawn_path, samples = _netlist_files(netlist_text, run_folder, (RECEIVER,), seeds, 1)
    names = [sample[0] for sample in samples]

    # Every receiver gets its own deck, because a DC sweep of many at once falls back to
    # gmin stepping for all of them wherever one receiver's keepers snap over.
    found, cpu = [], 0.0
    for index, cell in enumerate([RECEIVER] + names):
        name = f"sweep{index}"
        deck = _receiver_sweep_deck(name, header_path, netlist_path, drawn_path, ports, cell)
        cpu += run_ngspice(run_folder, name, deck)
        up = sweep_crossings(Path(run_folder) / f"{name}_up.dat", vdd, +1)
        down = sweep_crossings(Path(run_folder) / f"{name}_down.dat", vdd, -1)
        found.append([up[0], down[0], up[1], down[1]])
    found = 1000 * np.array(found)
    offsets = (found[:, 0] + found[:, 1]) / 2
    splits = offsets - (found[:, 2] + found[:, 3]) / 2
    hysteresis = found[:, 0] - found[:, 1]

    ps_per_mv = float("nan")
    if measure_shift:
        deck, probes = _receiver_shift_deck(header_path, netlist_path, drawn_path, ports)
        cpu += run_ngspice(run_folder, "shift", deck)
        time, table = read_table(Path(run_folder) / "shift.dat", probes)
        ps_per_mv = edge_shift_ps_per_mv(time, table, probes, vdd)

    return ReceiverDraw(names, [float(value) for value in offsets[1:]],
                        [float(value) for value in splits[1:]],
                        [float(value) for value in hysteresis[1:]], float(offsets[0]),
                        float(splits[0]), ps_per_mv, cpu)
