#!/usr/bin/env python3
"""Block characterisation at one corner: the parameters of the receiver model."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane_measure import MeasureError, check_log, crossings, read_raw  # noqa: E402
from model import burst, front_end, inertia, pulse  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from model.channel import Z0  # noqa: E402

UNIT_INTERVAL = 125e-12
CODES = 32
TRIP_CODE_MIDDLE = 16
CELLS = ["termination", "equaliser", "comparator", "trip_bias", "strobe_receiver", "gate_delay", "deskew", "steering",
         "demux"]
LIMITS = ROOT / "signoff/umari.limits.toml"
SPICE = ROOT / "spice"
# Wire loads that the lane decks in spice/ carry, by the name the doubling takes. The deskew
# leaves its output wires to bit and load_bit, so they are doubled with the deskew cell.
DECK_WIRES = {
    "byte_wires": {"wire.spice": ["byte_bundle"]},
    "logic_drivers": {"logic_driver.spice": ["logic_driver"]},
    "deskew": {"bit.spice": ["bit"], "load_bit.spice": ["load_bit"]},
}
WIRE_BLOCKS = CELLS + [name for name in DECK_WIRES if name not in CELLS]
DONE = "characterise_done"
PARALLEL = 2

# Bench DRAM pull-downs and the 70 ps pin edge of the comparator's delay definition
DATA_PULL_DOWN = 90.0
STROBE_PULL_DOWN = 180.0
PIN_EDGE = 70e-12
BIT_LOSS_DB = 8
BIT_EDGE_GAP = 300e-12

# Trip point ramps. The coarse pass runs a few codes fast over the whole range, the fine pass
# runs every code slowly around its own coarse estimate, so that all of them flip together and
# the shared time step stays long.
COARSE_CODES = (0, 7, 8, 15, 16, 23, 24, 31)
COARSE_LOW = -0.22
COARSE_HIGH = 0.12
COARSE_RATE = 0.2e9
FINE_HALF_SPAN = 0.021
FINE_RATE = 0.03e9
RAMP_START = 500e-12
GAIN_WINDOW = 0.003
# two comparators on one vtrip source may draw no more than this
VTRIP_LEAKAGE = 1e-9

# Decks with comparators, the steering, demux or deskew take hundreds to thousands of Newton
# iterations to find an operating point, so they start from zero (uic) instead and begin their
# stimulus once the nodes have settled. trip_bias would need a few ns more from zero, so those
# comparators take vtrip from ideal sources at the operating points of a lone trip_bias at each
# code, which holds because vtrip only drives gates. A short deck with an operating point runs
# one comparator on a real trip_bias at code 16 to check it.
# With junction capacitance, sl_copy at the slow deskew codes comes down from the power-up only
# after more than 250 ps at ss with doubled wires.
POWER_UP = 50e-12
SETTLE = 400e-12

# Strobe path: toggling starts one UI in, edges 8 and 9 are steady
STATIC_UI = 1
STEADY_EDGES = (8, 9)
TOGGLING_UI = 16
# The deskew and receiver replays start this many edges before the first steady edge, and the
# deskew's runs on past the last one for the slowest code: code 31 has taken 1.8 times code 0's
# delay at every corner so far.
DESKEW_SETTLE_EDGES = 5
DESKEW_TAIL_RATIO = 2.0
DESKEW_TAIL = (1.6 * UNIT_INTERVAL, 3.6 * UNIT_INTERVAL)
PATH_MARGIN = 150e-12
RECEIVER_SETTLE_EDGES = 2
RECEIVER_OFFSET = 0.005
TRIM_SWEEP = 0.08
TRIM_STEP = 0.001

# The gate's tap chain settles as slowly as a gate edge passes it, so its deck keeps the
# operating point.
GATE_FINE_CODES = 8
GATE_START = 100e-12
GATE_STOP = GATE_START + 1.4e-9
# the comparator's strobe low-pass takes several time constants to settle after power-up
BIT_START = 550e-12

# Comparator inertia: pin pulses through the channel from the far rail, passing the trip point
# by these heights (mV), one train per sign and width in UI, one pulse a nanosecond
INERTIA_PULSES = {
    "up_one": (+1, 1, (-8, -4, 0, 3, 6, 10, 16, 30)),
    "up_two": (+1, 2, (-10, -5, -2, 0, 2, 5, 10, 20)),
    "down_one": (-1, 1, (-8, -4, 0, 3, 6, 10, 16, 30)),
    "down_two": (-1, 2, (-10, -5, -2, 0, 2, 5, 10, 20)),
}
INERTIA_START = 600e-12
INERTIA_SPACING = 1e-9
INERTIA_LEAD = 200e-12
INERTIA_STEP = 1e-12
INERTIA_MAX_STEP = "5p"
INERTIA_TAUS = (15, 20, 27, 35, 45, 60, 80, 105, 140, 190)
INERTIA_CLIPS = (8, 12, 18, 27, 40, 60, 90, 135)
# high-frequency gain of the law's zero: 0 is a single pole, above 1 the comparator peaks
INERTIA_ZERO_RATIOS = (0.0, 0.5, 1.0, 1.5, 2.0, 3.0)
INERTIA_THRESHOLD_STEPS = 5
INERTIA_REFINEMENTS = 2

# Byte taps: pads 0 to 9, strobes at 4 and 5, the victim bit at tap 1
BIT_TAPS = (0, 1, 2, 3, 6, 7, 8, 9)
VICTIM_TAP = 1
# Tracks of byte_bundle in its port order
BYTE_TRACKS = ("strobe_t", "strobe_c", "gate", "sl", "slb", "vtrip")
# sl_delayed and its dummy are repeated at these taps; the tap's bit hangs on the repeater output
SPINE_TRACKS = ("sl", "slb")
REPEATER_TAPS = (3, 1, 6, 8)

LOG_FAILURES = re.compile(
    r"error|abort|fatal|singular|timestep too small|no such vector|not found|cannot|can't|"
    r"unknown|undefined|failed|not available|\bnan\b", re.IGNORECASE)
OPERATING_POINT_TROUBLE = re.compile(r"singular matrix|stepping failed", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# Corner

@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    run: Path
    spice: Path = SPICE

    def settings(self):
        return {"corner": self.name, "vdd": self.vdd, "temp": self.temp, "res_scale": self.res_scale,
                "cap_scale": self.cap_scale, "wire_scale": self.wire_scale}


def header_values(text):
    """Temperature and .param values of a corner header."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith(".temp"):
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"header line {line!r} has no temperature")
            values["temp"] = float(fields[1])
        elif line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
                try:
                    values[name.lower()] = float(value)
                except ValueError as error:
                    raise MeasureError(f"header parameter {name} = {value} is not a number") from error
    return values


def add_corner_arguments(parser):
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="override the corner's temperature (C)")
    parser.add_argument("--vdd", type=float, help="override the corner's supply (V)")
    parser.add_argument("--res-scale", type=float)
    parser.add_argument("--cap-scale", type=float)
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--run", help="run folder when run by hand")


def add_wire_arguments(parser):
    parser.add_argument("--double-wires", default="",
                        help="comma list of blocks whose wire loads are doubled on top of wire_scale: "
                             + ", ".join(WIRE_BLOCKS))


def double_wires(text, subcircuit):
    """The text with every wire_scale inside one subcircuit doubled, and how many were."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends\b[^\n]*",
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} definitions of subcircuit {subcircuit}, one expected")
    body, count = re.subn(r"\bwire_scale\b", "(2*wire_scale)", found[0].group(0))
    if count == 0:
        raise MeasureError(f"subcircuit {subcircuit} has no wire_scale to double")
    return text[:found[0].start()] + body + text[found[0].end():], count


def doubled_blocks(args):
    names = [name for name in getattr(args, "double_wires", "").split(",") if name]
    unknown = [name for name in names if name not in WIRE_BLOCKS]
    if unknown:
        raise SystemExit(f"no wire group named {', '.join(unknown)}; known: {', '.join(WIRE_BLOCKS)}")
    if len(set(names)) != len(names):
        raise SystemExit("a block is named twice in --double-wires")
    return names


def write_doubled(run, netlist_text, blocks):
    """Run copies of the cells and of the lane decks with the named blocks' wires doubled."""
    spice = run / "spice"
    spice.mkdir(exist_ok=True)
    decks = {path.name: path.read_text() for path in sorted(SPICE.glob("*.spice"))}
    for block in blocks:
        if block in CELLS:
            netlist_text, count = double_wires(netlist_text, block)
            print(f"{block}: {count} wire loads doubled in the cells", file=sys.stderr)
        for name, subcircuits in DECK_WIRES.get(block, {}).items():
            for subcircuit in subcircuits:
                decks[name], count = double_wires(decks[name], subcircuit)
                print(f"{block}: {count} wire loads doubled in {subcircuit}", file=sys.stderr)
    for name, text in decks.items():
        (spice / name).write_text(text)
    return netlist_text, spice


def corner_overrides(args):
    names = {"temp": args.temp, "vdd": args.vdd, "res_scale": args.res_scale, "cap_scale": args.cap_scale,
             "wire_scale": args.wire_scale}
    return {key: value for key, value in names.items() if value is not None}


def setup_corner(args):
    """The corner of a signoff run, or one made by hand from the limits with overrides."""
    header = os.environ.get("SIGNOFF_HEADER")
    overrides = corner_overrides(args)
    doubled = doubled_blocks(args)
    if header:
        if overrides or doubled:
            raise SystemExit("corner overrides are for runs by hand, not under signoff")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise SystemExit("SIGNOFF_NETLIST is not set or missing")
        run = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
        values = header_values(Path(header).read_text())
        missing = [key for key in ("res_scale", "cap_scale", "wire_scale") if key not in values]
        if missing:
            raise SystemExit(f"the corner header defines no {', '.join(missing)}")
        return Corner(name=os.environ.get("SIGNOFF_CORNER", args.corner),
                      vdd=float(os.environ.get("SIGNOFF_VDD", values.get("vdd", "nan"))),
                      temp=float(os.environ.get("SIGNOFF_TEMP", values.get("temp", "nan"))),
                      res_scale=values["res_scale"], cap_scale=values["cap_scale"],
                      wire_scale=values["wire_scale"], header=Path(header).resolve(),
                      netlist=Path(netlist).resolve(), run=run)

    settings = tomllib.loads(LIMITS.read_text())
    for entry in settings["corner"]:
        if entry["name"] == args.corner:
            break
    else:
        raise SystemExit(f"corner {args.corner} is not in {LIMITS}")
    values = {"temp": float(entry["temp"]), "vdd": float(entry["vdd"])}
    values.update({key: float(value) for key, value in entry.get("params", {}).items()})
    values.update(overrides)
    tag = "".join(f"_{key}{value:g}" for key, value in sorted(overrides.items()))
    tag += "".join(f"_{block}2x" for block in doubled)
    run = Path(args.run) if args.run else ROOT / "build/receiver" / f"{args.corner}{tag}"
    run = run.resolve()
    run.mkdir(parents=True, exist_ok=True)

    models = Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice" / f"7nm_{entry['process'].upper()}.pm"
    lines = [f"* {args.corner}{tag}", f".include {models}", f".temp {values['temp']:g}",
             f".param vdd={values['vdd']:g}"]
    lines += [f".param {key}={values[key]:g}" for key in ("res_scale", "cap_scale", "wire_scale")]
    header = run / "header.spice"
    header.write_text("\n".join(lines) + "\n")

    netlist = run / "cells.spice"
    text = []
    for cell in CELLS:
        source = ROOT / "build/netlist" / f"{cell}.spice"
        if not source.exists():
            raise SystemExit(f"{source} is missing: run make netlists")
        text.append(source.read_text())
    text = "\n".join(text)
    spice = SPICE
    if doubled:
        try:
            text, spice = write_doubled(run, text, doubled)
        except MeasureError as error:
            raise SystemExit(f"--double-wires: {error}") from None
    netlist.write_text(text)
    return Corner(name=f"{args.corner}{tag}", vdd=values["vdd"], temp=values["temp"],
                  res_scale=values["res_scale"], cap_scale=values["cap_scale"],
                  wire_scale=values["wire_scale"], header=header, netlist=netlist, run=run, spice=spice)


def cell_ports(text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [field.lower() for field in fields[2:] if "=" not in field]
    return ports


def instance(name, cell, ports, **nodes):
    """Instance line with nodes given by port name, in the cell's own order."""
    if cell not in ports:
        raise MeasureError(f"the netlist has no cell {cell}")
    order = ports[cell]
    missing = [port for port in order if port not in nodes]
    extra = [port for port in nodes if port not in order]
    if missing or extra:
        raise MeasureError(f"{cell} ports {order}: {name} leaves {missing} open and names {extra}")
    return f"{name} {' '.join(str(nodes[port]) for port in order)} {cell}"


def byte_routes(routes, name="xbundle", vdd="vdd", vss="0"):
    """Sections of byte_bundle from the middle of the byte to both ends, with the spine repeaters.

    routes maps a track to its node prefix: prefix_mid in the middle and prefix0 to prefix9 at
    the taps. A track left out is tied to ground, which is what a static neighbour is. On sl and
    slb a repeater tap k splits the route into prefixk_in, the wire's end, and prefixk, the
    repeater's output.
    """
    unknown = set(routes) - set(BYTE_TRACKS)
    if unknown:
        raise MeasureError(f"no byte track named {', '.join(sorted(unknown))}")

    def ends(point, outer):
        nodes = []
        for track in BYTE_TRACKS:
            if track not in routes:
                nodes.append("0")
                continue
            into_repeater = outer and track in SPINE_TRACKS and point in REPEATER_TAPS
            nodes.append(f"{routes[track]}{point}{'_in' if into_repeater else ''}")
        return nodes

    # each section as (label, lower end, upper end, length, which end lies away from the middle)
    sections = [("_left", "_mid", 4, 20, "upper"), ("_right", "_mid", 5, 20, "upper")]
    sections += [(str(tap), tap, tap + 1, 40, "lower" if tap < 4 else "upper") for tap in range(9) if tap != 4]
    lines = [f"{name}{label} {' '.join(ends(lower, outer == 'lower') + ends(upper, outer == 'upper'))} "
             f"byte_bundle len={length}" for label, lower, upper, length, outer in sections]

    lines += [f"xrepeat_{track}{tap} {routes[track]}{tap}_in {routes[track]}{tap} {vdd} {vss} spine_repeater"
              for track in SPINE_TRACKS if track in routes for tap in REPEATER_TAPS]
    return lines


def code_nodes(prefix, code, width=5):
    """Static code inputs tied to the rails."""
    return {f"{prefix}{bit}": "vdd" if (code >> bit) & 1 else "0" for bit in range(width)}


# Running ngspice

@dataclasses.dataclass
class Result:
    values: dict
    waves: dict
    cpu: float


class Simulator:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        self.cpu = {}

    def run(self, name, text, prints=(), raw=False):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        raw_path = self.folder / f"{name}.raw"
        for stale in (log, raw_path):
            stale.unlink(missing_ok=True)
        deck.write_text(text)
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                       stderr=subprocess.STDOUT)
            # wait4 gives this child's own CPU time while another deck runs beside it
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        (self.folder / "cpu.json").write_text(json.dumps(self.cpu, indent=1) + "\n")
        output = log.read_text(errors="replace")
        check_ngspice(output, name)
        if process.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {process.returncode}")
        values = printed_values(output, prints, name)
        waves = read_raw(raw_path) if raw else {}
        return Result(values, waves, self.cpu[name])


def check_ngspice(text, name):
    try:
        check_log(text)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    # The operating point may hit a singular matrix or a failed gmin stepping on its way; both
    # are harmless once a later stepping completes, and stand if none does.
    pending = None
    for line in text.splitlines():
        if STEPPING_DONE.search(line):
            pending = None
        elif LOG_FAILURES.search(line):
            if not OPERATING_POINT_TROUBLE.search(line):
                raise MeasureError(f"{name}: {line.strip()}")
            pending = line.strip()
    if pending:
        raise MeasureError(f"{name}: {pending}")
    if DONE not in text:
        raise MeasureError(f"{name}: the run did not finish")


def printed_values(text, names, deck="ngspice"):
    """Scalars printed as `name = value`; every name must appear once with a finite value."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{deck}: {key} = {match.group(2)} is not a number") from None
            if key in found:
                raise MeasureError(f"{deck}: {key} printed twice")
            if not np.isfinite(value):
                raise MeasureError(f"{deck}: {key} is not finite")
            found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{deck}: no value for {', '.join(missing)}")
    return found


def control(analyses, prints=(), save=None, name=None):
    lines = [".control", "set filetype=binary", *analyses]
    if save:
        lines.append(f"write {name}.raw {' '.join(save)}")
    if prints:
        lines.append(f"print {' '.join(prints)}")
    lines += [f"echo {DONE}", "quit", ".endc", ".end"]
    return lines


def lane_decks(corner):
    """Folder of the lane decks that a corner's runs include."""
    return getattr(corner, "spice", SPICE)


def head(corner, title, extra=(), power_up=False):
    """Title, corner, cells and the supply, ramped from zero when power_up."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {lane_decks(corner) / 'wire.spice'}"]
    lines += [f".include {path}" for path in extra]
    supply = f"pwl(0 0 {POWER_UP:.3e} {{vdd}})" if power_up else "{vdd}"
    # the shunts give the floating nodes of the divider and the demux a dc path
    return lines + [f"vsupply vdd 0 {supply}", ".options rshunt=1e9"]


def transient(stop, step, uic):
    return [".options method=trap", f".tran 1p {stop:.6e} 0 {step}{' uic' if uic else ''}"]


def pwl(name, node, points, per_line=6):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return f"{name} {node} 0 pwl({rows[0]}" + "".join(f"\n+ {row}" for row in rows[1:]) + ")"


def replay(name, node, points, per_line=6):
    """A simulated waveform played back by a B source.

    A PWL voltage source puts a breakpoint at every corner, which costs a time step each; the
    B source's pwl function does not.
    """
    pairs = [f"{time:.6e}, {value:.6g}" for time, value in points]
    rows = [", ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return f"b{name} {node} 0 v = pwl(time, {rows[0]}" + "".join(f",\n+ {row}" for row in rows[1:]) + ")"


def replay_points(time, wave, start, stop, at=0.0, tolerance=0.5e-3):
    """Corner points of a simulated waveform from start to stop, moved to begin at `at`."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 3:
        raise MeasureError("too few points to replay")
    times, values = time[span] - start + at, wave[span]
    keep = [0]
    for index in range(2, len(times)):
        previous = keep[-1]
        inner = slice(previous + 1, index)
        line = values[previous] + (values[index] - values[previous]) * (
            (times[inner] - times[previous]) / (times[index] - times[previous]))
        if np.max(np.abs(line - values[inner])) > tolerance:
            keep.append(index - 1)
    keep.append(len(times) - 1)
    points = list(zip(times[keep], values[keep]))
    return [(0.0, values[0])] + points if at > 0 else points


# Measurements

def edges_after(time, wave, level, direction, after):
    found = crossings(time, wave, level, direction)
    return found[found > after]


def check_settled(time, wave, at, vdd, name, rail=None):
    """A full-swing node must sit at a rail, or at the one given, when the stimulus starts."""
    value = np.interp(at, time, wave)
    away = min(value, vdd - value) if rail is None else abs(value - rail)
    if away > 0.1 * vdd:
        raise MeasureError(f"{name} sits at {value:.3f} V when the stimulus starts")


def paired_delays(reference, target, indices):
    """Delay from reference edge k to target edge k, both counted from the same start."""
    reference, target = np.asarray(reference), np.asarray(target)
    last = max(indices)
    if reference.size <= last or target.size <= last:
        raise MeasureError(f"edge {last} is missing: {reference.size} reference and {target.size} "
                           f"target edges")
    delays = target[list(indices)] - reference[list(indices)]
    if np.any(delays <= 0):
        raise MeasureError("a target edge comes before its reference edge")
    return delays


def following_edges(time, wave, level, references, rising, limit):
    """For each reference edge, the first edge of wave in the same direction after it.

    Pairing by direction and time, not by count, keeps the steady edges paired when a stage has
    swallowed one of the narrow first pulses of a burst.
    """
    found = []
    for reference, up in zip(references, rising):
        after = edges_after(time, wave, level, +1 if up else -1, reference)
        if after.size == 0 or after[0] - reference > limit:
            raise MeasureError(f"no {'rising' if up else 'falling'} edge follows the one at {reference:.4e} s")
        found.append(after[0])
    return np.array(found)


def split_rise_fall(delays, indices, first_rising):
    """Mean delays (s) of the rising and falling edges; edge 0 rises when first_rising.

    Rising and falling delays half a UI apart mean that an edge was lost or added on the way, so
    the count pairs the wrong edges.
    """
    rises = [delay for delay, index in zip(delays, indices) if (index % 2 == 0) == first_rising]
    falls = [delay for delay, index in zip(delays, indices) if (index % 2 == 0) != first_rising]
    if not rises or not falls:
        raise MeasureError("need rising and falling edges")
    rise, fall = float(np.mean(rises)), float(np.mean(falls))
    if abs(rise - fall) > UNIT_INTERVAL / 2:
        raise MeasureError("rising and falling delays differ by more than half a UI: an edge was lost")
    return rise, fall


def mid_level(time, wave, start, stop):
    span = (time >= start) & (time <= stop)
    if not np.any(span):
        raise MeasureError("no samples in the level window")
    return 0.5 * (wave[span].max() + wave[span].min())


def ramp_trip(time, pin, out, vdd, start, turn, reference):
    """Trip point, lag and departure from one slow ramp up (start to turn) and back down.

    The trip is the average of the pin at the output's mid-rail crossings up and down, less the
    reference. The departure is the input between the 10 % and the mid-rail crossing of the
    same ramp, so the ramp's own lag drops out.
    """
    up = (time >= start) & (time <= turn)
    down = time > turn
    result = {}
    for label, span, direction, rail_level in (("up", up, +1, 0.1 * vdd), ("down", down, -1, 0.9 * vdd)):
        middle = crossings(time[span], out[span], vdd / 2, direction)
        leave = crossings(time[span], out[span], rail_level, direction)
        if middle.size != 1 or crossings(time[span], out[span], vdd / 2).size != 1:
            raise MeasureError(f"the output crosses mid-rail {middle.size} times on the ramp {label}")
        leave = leave[leave <= middle[0]]
        if leave.size == 0:
            raise MeasureError(f"the output never left its rail before mid-rail on the ramp {label}")
        result[label] = (np.interp(middle[0], time, pin), np.interp(leave[-1], time, pin))
    pin_up, leave_up = result["up"]
    pin_down, leave_down = result["down"]
    return {"trip": 0.5 * (pin_up + pin_down) - reference, "lag": 0.5 * (pin_up - pin_down),
            "departure": 0.5 * ((pin_up - leave_up) + (leave_down - pin_down)),
            "pin_up": pin_up, "pin_down": pin_down}


def ramp_gain(time, pin, amp, centre, half_width, start, turn):
    """Slope of amp against pin within centre +- half_width, averaged over the ramp up and down."""
    slopes = []
    for span in ((time >= start) & (time <= turn), time > turn):
        near = span & (np.abs(pin - centre) <= half_width)
        if np.count_nonzero(near) < 4:
            raise MeasureError("too few samples near the trip point for the gain")
        slopes.append(abs(np.polyfit(pin[near], amp[near], 1)[0]))
    return float(np.mean(slopes))


def series_rc(real, imaginary, frequency):
    """Series R and C of an input admittance at one frequency."""
    impedance = 1 / complex(real, imaginary)
    if impedance.real < 0 or impedance.imag >= 0:
        raise MeasureError(f"input impedance {impedance} is not a series RC")
    return impedance.real, -1 / (2 * np.pi * frequency * impedance.imag)


def edge_charge(time, current, starts, width):
    """Mean charge a current carries in windows [start, start + width]."""
    charges = []
    for start in starts:
        span = (time >= start) & (time <= start + width)
        if np.count_nonzero(span) < 3:
            raise MeasureError("too few samples in a charge window")
        charges.append(abs(np.trapezoid(current[span], time[span])))
    return float(np.mean(charges))


def break_delays(time, gates, vdd, edge_times):
    """XNOR break after each sl_copy edge: the later of on_x falling and off_x rising.

    gates maps "a" and "b" to (on, off) waveforms; the connected one has on high before the edge.
    """
    delays = []
    for edge in edge_times:
        before = np.searchsorted(time, edge) - 1
        connected = [key for key, (on, off) in gates.items() if on[before] > vdd / 2 and off[before] < vdd / 2]
        if len(connected) != 1:
            raise MeasureError(f"{len(connected)} transmission gates on before the sl_copy edge at {edge:.4e}")
        on, off = gates[connected[0]]
        falls = edges_after(time, on, vdd / 2, -1, edge)
        rises = edges_after(time, off, vdd / 2, +1, edge)
        if falls.size == 0 or rises.size == 0:
            raise MeasureError(f"the connected gate never broke after the edge at {edge:.4e}")
        delays.append(max(falls[0], rises[0]) - edge)
    return np.array(delays)


# Decks

def termination_deck(corner):
    lines = head(corner, "Termination at the static low levels")
    lines += ["vq vq 0 {vdd}",
              "xterm_dq pad_dq rx_dq 0 vq 0 termination", f"rdram_dq pad_dq 0 {DATA_PULL_DOWN}",
              "xterm_st pad_st rx_st 0 vq 0 termination", f"rdram_st pad_st 0 {STROBE_PULL_DOWN}"]
    prints = ["pad_dq", "rx_dq", "pad_st", "rx_st"]
    analyses = ["op", "let pad_dq = v(pad_dq)", "let rx_dq = v(rx_dq)", "let pad_st = v(pad_st)",
                "let rx_st = v(rx_st)"]
    return "\n".join(lines + control(analyses, prints)) + "\n", prints


def termination_figures(values, vdd):
    figures = {}
    for key, pull_down, pad, rx in (("termination_ohm", DATA_PULL_DOWN, "pad_dq", "rx_dq"),
                                    ("termination_strobe_ohm", STROBE_PULL_DOWN, "pad_st", "rx_st")):
        current = values[pad] / pull_down
        if current <= 0:
            raise MeasureError("no current through the termination")
        figures[key] = (vdd - values[pad]) / current
        if key == "termination_ohm":
            figures["series_ohm"] = (values[rx] - values[pad]) / current
    # the low-passed strobe of a steady 4 GHz burst sits halfway between its static levels
    levels = {"rx_data_low": values["rx_dq"], "rx_strobe_low": values["rx_st"],
              "strobe_dc": 0.5 * (vdd + values["rx_st"])}
    return figures, levels


def trip_bias_deck(corner, ports, name):
    """Operating point of one trip_bias at every code, one raw file a code."""
    lines = head(corner, "Trip bias operating points")
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)]
    lines.append(instance("xtrip", "trip_bias", ports, **{f"tcode{bit}": f"code{bit}" for bit in range(5)},
                          vtrip="vtrip", vdd="vdd", vss="0"))
    analyses = ["let code = 0", f"while code < {CODES}"]
    analyses += [f"alter vcode{bit} dc = {corner.vdd:g}*(floor(code/{2 ** bit}) % 2)" for bit in range(5)]
    analyses += ["op", f"write {name}_{{$&code}}.raw", "destroy all", "let code = code + 1", "end"]
    return "\n".join(lines + control(analyses)) + "\n"


def trip_bias_level(waves):
    if "v(vtrip)" not in waves or waves["v(vtrip)"].size != 1:
        raise MeasureError("the trip_bias operating point has no vtrip")
    return float(waves["v(vtrip)"][0])


def trip_bias_line(ports, name, code, vtrip):
    return instance(name, "trip_bias", ports, **code_nodes("tcode", code), vtrip=vtrip, vdd="vdd", vss="0")


def comparator_line(ports, name, pin, strobe, gate, vtrip, out, boost="0"):
    """A comparator with no equaliser returns its strobe low-pass to ground."""
    return instance(name, "comparator", ports, pin=pin, strobe=strobe, gate=gate, vtrip=vtrip, out=out,
                    boost=boost, vdd="vdd", vss="0")


def loads_deck(corner, ports, levels, vtrip):
    """Small-signal loads at an operating point; vtrip is held at trip_bias's code 16 level."""
    strobe = levels["strobe_dc"]
    lines = head(corner, "Input loads of the comparator, receiver, deskew and demux, and the strobe low-pass")
    trip = "vtrip16"
    lines += [f"vtrip {trip} 0 {vtrip:.6g}", f"vpin pin 0 {strobe - 0.04:.6g}",
              f"vstrobe_dc strobe_dc 0 {strobe:.6g}", "vgate_low gate_low 0 0", f"vstrobe strobe_ac 0 dc {strobe:.6g} ac 1",
              comparator_line(ports, "xstrobe", "pin", "strobe_ac", "gate_low", trip, "out_strobe"),
              "vgate gate_ac 0 dc 0 ac 1",
              comparator_line(ports, "xgate", "pin", "strobe_dc", "gate_ac", trip, "out_gate"),
              f"vreceiver receiver_ac 0 dc {strobe:.6g} ac 1",
              instance("xrx", "strobe_receiver", ports, strobe_t="receiver_ac", strobe_c="strobe_dc",
                       **code_nodes("trim", 16), sl="rx_sl", slb="rx_slb", vdd="vdd", vss="0"),
              "vdeskew_low deskew_low 0 dc 0 ac 1",
              instance("xdeskew_low", "deskew", ports, sl_delayed="deskew_low", **code_nodes("code", 0),
                       sl_copy="copy_low", slb_copy="copyb_low", vdd="vdd", vss="0"),
              "vdeskew_high deskew_high 0 dc {vdd} ac 1",
              instance("xdeskew_high", "deskew", ports, sl_delayed="deskew_high", **code_nodes("code", 0),
                       sl_copy="copy_high", slb_copy="copyb_high", vdd="vdd", vss="0"),
              "vdemux_gate demux_gate 0 dc 0 ac 1",
              instance("xdemux", "demux", ports, sn="0", sl_copy="0", slb_copy="vdd", gate="demux_gate",
                       q0="q0", q1="q1", q2="q2", q3="q3", vdd="vdd", vss="0")]
    prints = ["strobe_y_re", "strobe_y_im", "receiver_b", "gate_b", "deskew_b_low", "deskew_b_high",
              "demux_gate_b", "lowpass_ps", "vtrip_current"]
    # 100 MHz is a point of the sweep; 4 GHz lies between two and is interpolated
    analyses = ["op", "let vtrip_current = i(vtrip)", "print vtrip_current", "ac dec 20 1e7 1e11",
                "let strobe_g = real(-i(vstrobe))", "let strobe_b = imag(-i(vstrobe))",
                "let receiver_y = imag(-i(vreceiver))",
                "let gate_y = imag(-i(vgate))", "let deskew_y_low = imag(-i(vdeskew_low))",
                "let deskew_y_high = imag(-i(vdeskew_high))", "let demux_y = imag(-i(vdemux_gate))",
                "meas ac strobe_y_re find strobe_g at=4e9", "meas ac strobe_y_im find strobe_b at=4e9",
                "meas ac receiver_b find receiver_y at=4e9",
                "meas ac gate_b find gate_y at=1e8", "meas ac deskew_b_low find deskew_y_low at=1e8",
                "meas ac deskew_b_high find deskew_y_high at=1e8", "meas ac demux_gate_b find demux_y at=1e8",
                "let response = mag(v(xstrobe.strobe_filtered))", "let lowpass = response/response[0]",
                "meas ac lowpass_corner when lowpass=0.70710678 fall=1",
                "let lowpass_ps = 1e12/(2*pi*lowpass_corner)", "print lowpass_ps"]
    return "\n".join(lines + control(analyses)) + "\n", prints


def load_figures(values):
    """Series RC of the strobe pin at 4 GHz and input capacitances from susceptances."""
    if abs(values["vtrip_current"]) > VTRIP_LEAKAGE:
        raise MeasureError(f"the comparators draw {values['vtrip_current']:.3g} A from vtrip, so a lone "
                           f"trip_bias does not give their bias")
    low, high = 2 * np.pi * 1e8, 2 * np.pi * 4e9
    resistance, capacitance = series_rc(values["strobe_y_re"], values["strobe_y_im"], 4e9)
    loads = {"strobe_pin_r": resistance, "strobe_pin_c": capacitance,
             "receiver_input_c": values["receiver_b"] / high, "gate_pin_c": values["gate_b"] / low,
             "deskew_input_c": 0.5 * (values["deskew_b_low"] + values["deskew_b_high"]) / low,
             "demux_gate_c": values["demux_gate_b"] / low}
    for key, value in loads.items():
        if not value > 0:
            raise MeasureError(f"load {key} = {value} is not positive")
    return loads, values["lowpass_ps"]


EQUALISER_CODES = 4
# Orders tried in turn; the first that fits within the front end's tolerance and holds the DC
# gain is kept. The coupling capacitors leave a pole and zero near 90 MHz that a lower order
# averages into a DC gain 4 % low, which would move every long run's level.
EQUALISER_ORDERS = ((2, 2), (3, 3), (4, 4), (5, 5))
EQUALISER_DC_TOLERANCE = 0.002


def equaliser_deck(corner, ports, levels, vtrip):
    """The equaliser beside both comparators, the pin at rx, each strobe held at its toggling
    mean through 40 ohm: pin less comparator A's filtered strobe over the pin at each code."""
    lines = head(corner, "Equaliser transfer at each boost code")
    lines += [f"vrx rx 0 dc {corner.vdd:.6g} ac 1",
              f"vstrobe strobe_src 0 {levels['strobe_dc']:.6g}", "rstrobe strobe_src strobe 40",
              f"vtrip vtrip 0 {vtrip:.6g}",
              "vboost0 boost0 0 0", "vboost1 boost1 0 0", "vsupply_eq vdd_eq 0 {vdd}",
              instance("xeq", "equaliser", ports, rx="rx", boost0="boost0", boost1="boost1", drive_a="drive_a",
                       drive_b="drive_b", vdd="vdd_eq", vss="0"),
              comparator_line(ports, "xa", "rx", "strobe", "vdd", "vtrip", "out_a", boost="drive_a"),
              comparator_line(ports, "xb", "rx", "strobe", "vdd", "vtrip", "out_b", boost="drive_b"),
              "cout_a out_a 0 {1f*cap_scale}", "cout_b out_b 0 {1f*cap_scale}"]
    analyses = ["op", "let equaliser_current = -i(vsupply_eq)", "print equaliser_current"]
    for code in range(EQUALISER_CODES):
        analyses += [f"alter vboost0 dc = {corner.vdd * (code & 1):.6g}",
                     f"alter vboost1 dc = {corner.vdd * (code >> 1):.6g}",
                     "ac dec 40 1e7 4e10",
                     "let h = (v(rx) - v(xa.strobe_filtered)) / v(rx)",
                     "let h_re = real(h)", "let h_im = imag(h)",
                     f"wrdata equaliser_code{code}.txt h_re h_im"]
    return "\n".join(lines + control(analyses)) + "\n", ["equaliser_current"]


def equaliser_figures(folder):
    """Fitted transfer of every code from the deck's tables of frequency, real and imaginary part."""
    codes = []
    for code in range(EQUALISER_CODES):
        path = Path(folder) / f"equaliser_code{code}.txt"
        try:
            table = np.loadtxt(path)
        except (OSError, ValueError) as error:
            raise MeasureError(f"equaliser code {code}: {error}") from None
        if table.ndim != 2 or table.shape[1] < 4 or table.shape[0] < 10:
            raise MeasureError(f"equaliser code {code}: {path.name} is not a table of frequency and response")
        frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 3]
        errors = []
        for zeros, poles in EQUALISER_ORDERS:
            try:
                entry = front_end.fit_rational(frequency, response, zeros, poles)
            except ModelError as error:
                errors.append(str(error))
                continue
            lowest = abs(response[np.argmin(frequency)])
            if abs(entry["dc_gain"] - lowest) <= EQUALISER_DC_TOLERANCE:
                entry["order"] = [zeros, poles]
                break
            errors.append(f"the fit of order {zeros} gives a DC gain of {entry['dc_gain']:.4f} against {lowest:.4f}")
        else:
            raise MeasureError(f"equaliser code {code}: no fit ({errors[-1]})")
        # measured, not fitted
        entry["gain_4ghz_db"] = float(20 * np.log10(np.interp(np.log(4e9), np.log(frequency), np.abs(response))))
        codes.append(entry)
    return {"codes": codes}


def trip_deck(corner, ports, levels, vtrips, codes, centres, name):
    """Comparators at the given codes, each on its code's vtrip, on up and down pin ramps.

    With centres None every pin follows one fast ramp over the whole range; otherwise each pin
    ramps slowly around its own centre (pin less strobe, V).
    """
    strobe = levels["strobe_dc"]
    lines = head(corner, "Comparator trip point against the trip code")
    lines.append(f"vstrobe strobe 0 {strobe:.6g}")
    if centres is None:
        low, high, rate = COARSE_LOW, COARSE_HIGH, COARSE_RATE
        turn = RAMP_START + (high - low) / rate
        stop = 2 * turn - RAMP_START
        lines.append(pwl("vpin", "pin", [(0, strobe + low), (RAMP_START, strobe + low), (turn, strobe + high),
                                         (stop, strobe + low)]))
    else:
        turn = RAMP_START + 2 * FINE_HALF_SPAN / FINE_RATE
        stop = 2 * turn - RAMP_START
    for index, code in enumerate(codes):
        pin = "pin" if centres is None else f"pin{code}"
        if centres is not None:
            low, high = strobe + centres[index] - FINE_HALF_SPAN, strobe + centres[index] + FINE_HALF_SPAN
            lines.append(pwl(f"vpin{code}", pin, [(0, low), (RAMP_START, low), (turn, high), (stop, low)]))
        lines += [f"vtrip{code} vtrip{code} 0 {vtrips[code]:.6g}",
                  comparator_line(ports, f"xcmp{code}", pin, "strobe", "vdd", f"vtrip{code}", f"out{code}"),
                  f".ic v(xcmp{code}.strobe_filtered)={strobe:.6g}",
                  f"cout{code} out{code} 0 {{1f*cap_scale}}"]
    save = [f"v(out{code})" for code in codes]
    save += ["v(pin)"] if centres is None else [f"v(pin{code})" for code in codes]
    if centres is not None:
        save.append(f"v(xcmp{TRIP_CODE_MIDDLE}.amp)")
    # a 20 ps step gave up at ff on the light stages of the matched delay, and a 10 ps step on
    # the second cut's peaking pair as the supply came up
    lines += transient(stop, "5p", True)
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n", turn


def trip_figures(waves, codes, centres, levels, vdd, turn):
    time = waves["time"]
    results = {}
    for code in codes:
        pin = waves["v(pin)"] if centres is None else waves[f"v(pin{code})"]
        try:
            check_settled(time, waves[f"v(out{code})"], RAMP_START, vdd, "the output", rail=0.0)
            results[code] = ramp_trip(time, pin, waves[f"v(out{code})"], vdd, RAMP_START, turn,
                                      levels["strobe_dc"])
        except MeasureError as error:
            raise MeasureError(f"trip point at code {code}: {error}") from None
    return results


def trip_check_deck(corner, ports, levels, centre, name, vtrip):
    """One comparator at code 16 on a real trip_bias and the vtrip route, from an operating point."""
    strobe = levels["strobe_dc"]
    turn = RAMP_START + 2 * FINE_HALF_SPAN / FINE_RATE
    stop = 2 * turn - RAMP_START
    low, high = strobe + centre - FINE_HALF_SPAN, strobe + centre + FINE_HALF_SPAN
    lines = head(corner, "Comparator trip point through a real trip_bias")
    lines += [f"vstrobe strobe 0 {strobe:.6g}", "vgate gate 0 pwl(0 0 20p 0 60p {vdd})",
              pwl("vpin", "pin", [(0, low), (RAMP_START, low), (turn, high), (stop, low)]),
              trip_bias_line(ports, "xtrip", TRIP_CODE_MIDDLE, "wv_mid"),
              *byte_routes({"vtrip": "wv"}),
              comparator_line(ports, "xcmp", "pin", "strobe", "gate", "wv1", "out"),
              "cout out 0 {1f*cap_scale}",
              # without a hint the operating point of trip_bias's amplifier and the comparator fails at tt
              ".nodeset " + " ".join(f"v({node})={vtrip:.6g}" for node in ("vtrip_mid", "wv1", "wv2", "wv3", "wv4"))]
    # a 20 ps step across the gate's edge gives up at ff with a time step too small
    lines += transient(stop, "5p", False)
    return "\n".join(lines + control(["run"], save=["v(pin)", "v(out)"], name=name)) + "\n", turn


def check_fine_ramp(results, centres, codes, reference, room=0.003):
    """Both mid-rail crossings must fall inside the ramp with room for the output to settle."""
    for centre, code in zip(centres, codes):
        up = results[code]["pin_up"] - reference
        down = results[code]["pin_down"] - reference
        if up > centre + FINE_HALF_SPAN - room or down < centre - FINE_HALF_SPAN + room:
            raise MeasureError(f"the trip point at code {code} lies at the edge of its fine ramp")


def strobe_channel_stop():
    """The channel's delay, the last steady edge, the strobe path and the deskew replay's tail."""
    return (STATIC_UI + max(STEADY_EDGES) + 1) * UNIT_INTERVAL + 0.4e-9 + PATH_MARGIN + DESKEW_TAIL[1]


def strobe_channel_deck(corner, ports, loads, name):
    """Bench DRAM, channels and terminations into the strobe routes, with the receiver as a load."""
    channel = ROOT / "build/channel/channel_8db.spice"
    if not channel.exists():
        raise MeasureError(f"{channel} is missing: run make")
    lines = head(corner, "Strobe pair at rx on a steady 4 GHz strobe",
                 [lane_decks(corner) / "bench_dram.spice", channel])
    static = np.ones(STATIC_UI, dtype=int)
    toggling = (np.arange(TOGGLING_UI) + 1) % 2
    strobe_t = np.concatenate([1 - static, toggling])
    lines += [burst.pwl_source("vctl_st", "ctl_st", 1 - strobe_t).rstrip(),
              burst.pwl_source("vctl_sc", "ctl_sc", strobe_t).rstrip(),
              f"xd_st dram_st ctl_st dram_driver r_on={STROBE_PULL_DOWN:g}",
              f"xd_sc dram_sc ctl_sc dram_driver r_on={STROBE_PULL_DOWN:g}",
              "xch_st dram_st pad_st channel_8db", "xch_sc dram_sc pad_sc channel_8db",
              "vq vq 0 {vdd}",
              instance("xterm_t", "termination", ports, pad="pad_st", rx="wt4", odt_n="0", vddq="vq", vss="0"),
              instance("xterm_c", "termination", ports, pad="pad_sc", rx="wc5", odt_n="0", vddq="vq", vss="0"),
              f"creceiver_t wt4 0 {loads['receiver_input_c']:.6g}",
              f"creceiver_c wc5 0 {loads['receiver_input_c']:.6g}"]
    lines += byte_routes({"strobe_t": "wt", "strobe_c": "wc"})
    for route in ("wt", "wc"):
        for tap in BIT_TAPS:
            lines += [f"rpin_{route}{tap} {route}{tap} pin_{route}{tap} {loads['strobe_pin_r']:.6g}",
                      f"cpin_{route}{tap} pin_{route}{tap} 0 {loads['strobe_pin_c']:.6g}"]
    lines += transient(strobe_channel_stop(), "2p", False)
    save = ["v(wt4)", "v(wc5)", "v(wt1)", "v(wc1)"]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def strobe_channel_figures(waves):
    """rx crossings of the strobe pair and the route delay to the victim's comparators."""
    time = waves["time"]
    differential = waves["v(wt4)"] - waves["v(wc5)"]
    reference = edges_after(time, differential, 0.0, 0, STATIC_UI * UNIT_INTERVAL)
    if reference.size <= max(STEADY_EDGES) + 1:
        raise MeasureError(f"{reference.size} strobe crossings at rx")
    if differential[np.searchsorted(time, reference[0]) + 1] < 0:
        raise MeasureError("the first toggling edge of the strobe pair is not rising")
    first = min(STEADY_EDGES)
    window = (0.5 * (reference[first - 1] + reference[first]), reference[max(STEADY_EDGES)] + UNIT_INTERVAL / 2)
    figures = {}
    for label, near, far in (("t", "v(wt4)", "v(wt1)"), ("c", "v(wc5)", "v(wc1)")):
        near_edges = edges_after(time, waves[near], mid_level(time, waves[near], *window), 0, window[0])
        far_edges = edges_after(time, waves[far], mid_level(time, waves[far], *window), 0, window[0])
        figures[f"strobe_route_{label}_ps"] = float(
            np.mean(paired_delays(near_edges, far_edges, range(len(STEADY_EDGES))))) * 1e12
    return figures, reference


def strobe_path_deck(corner, ports, loads, rx_t, rx_c, name):
    lines = head(corner, "Strobe path on a steady 4 GHz strobe", power_up=True)
    lines += [replay("rx_t", "rx_t", rx_t), replay("rx_c", "rx_c", rx_c),
              instance("xrx", "strobe_receiver", ports, strobe_t="rx_t", strobe_c="rx_c", **code_nodes("trim", 16),
                       sl="sl", slb="slb", vdd="vdd", vss="0"),
              "vprobe_sl sl sl_in 0", "vprobe_slb slb slb_in 0",
              instance("xdelay", "gate_delay", ports, sl="sl_in", slb="slb_in", gate_in="0",
                       **code_nodes("fine", 0, 3), sl_delayed="ws_mid", slb_delayed="wsb_mid", gate="gate",
                       rclk="rclk", vdd="vdd", vss="0"),
              "crclk rclk 0 5f"]

    # sl_delayed to the eight deskew cells, slb_delayed on its dummy route
    lines += byte_routes({"sl": "ws", "slb": "wsb"})
    for tap in BIT_TAPS:
        if tap != VICTIM_TAP:
            lines.append(f"cdeskew{tap} ws{tap} 0 {loads['deskew_input_c']:.6g}")
    lines += [f"vprobe_in ws{VICTIM_TAP} deskew_in 0",
              instance("xdeskew", "deskew", ports, sl_delayed="deskew_in", **code_nodes("code", 0),
                       sl_copy="sl_copy", slb_copy="slb_copy", vdd="vdd", vss="0"),
              "vprobe_copy sl_copy sl_copy_load 0", "vprobe_copyb slb_copy slb_copy_load 0",
              instance("xsteer", "steering", ports, out_a="vdd", out_b="vdd", sl_copy="sl_copy_load", sn="sn",
                       vdd="vdd", vss="0"),
              instance("xdemux", "demux", ports, sn="sn", sl_copy="sl_copy_load", slb_copy="slb_copy_load",
                       gate="0", q0="q0", q1="q1", q2="q2", q3="q3", vdd="vdd", vss="0")]
    lines += transient(rx_t[-1][0], "2p", True)
    save = ["v(rx_t)", "v(rx_c)", "v(sl)", "v(ws_mid)", f"v(ws{VICTIM_TAP})", "v(sl_copy)",
            "v(xsteer.on_a)", "v(xsteer.off_a)", "v(xsteer.on_b)", "v(xsteer.off_b)",
            "i(vprobe_sl)", "i(vprobe_slb)", "i(vprobe_in)", "i(vprobe_copy)", "i(vprobe_copyb)"]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def strobe_path_figures(waves, vdd):
    """Stage delays of the strobe path on the steady edges, from the rx differential crossing."""
    time = waves["time"]
    differential = waves["v(rx_t)"] - waves["v(rx_c)"]
    rx = edges_after(time, differential, 0.0, 0, SETTLE)
    if rx.size <= max(STEADY_EDGES):
        raise MeasureError(f"{rx.size} strobe crossings at rx")
    # the first toggling edge rises, so the even edges rise
    rising = [index % 2 == 0 for index in STEADY_EDGES]
    stages = {"sl": waves["v(sl)"], "sl_delayed": waves["v(ws_mid)"],
              "deskew_in": waves[f"v(ws{VICTIM_TAP})"], "sl_copy": waves["v(sl_copy)"]}
    edges, steady = {"rx": rx}, {"rx": rx[list(STEADY_EDGES)]}
    previous = "rx"
    for key, wave in stages.items():
        check_settled(time, wave, SETTLE, vdd, key, rail=0.0)
        edges[key] = edges_after(time, wave, vdd / 2, 0, SETTLE)
        steady[key] = following_edges(time, wave, vdd / 2, steady[previous], rising, 2 * UNIT_INTERVAL)
        previous = key

    indices = list(STEADY_EDGES)
    times = {}
    chain = ["rx", "sl", "sl_delayed", "deskew_in", "sl_copy"]
    for before, after in zip(chain, chain[1:]):
        times[after] = split_rise_fall(steady[after] - steady[before], indices, True)
    total = split_rise_fall(steady["sl_copy"] - steady["rx"], indices, True)
    figures = {"receiver_rise_ps": times["sl"][0] * 1e12, "receiver_fall_ps": times["sl"][1] * 1e12,
               "gate_delay_rise_ps": times["sl_delayed"][0] * 1e12,
               "gate_delay_fall_ps": times["sl_delayed"][1] * 1e12,
               "byte_wire_rise_ps": times["deskew_in"][0] * 1e12, "byte_wire_fall_ps": times["deskew_in"][1] * 1e12,
               "deskew_code0_path_rise_ps": times["sl_copy"][0] * 1e12,
               "deskew_code0_path_fall_ps": times["sl_copy"][1] * 1e12,
               "strobe_path_code0_rise_ps": total[0] * 1e12, "strobe_path_code0_fall_ps": total[1] * 1e12,
               "strobe_path_lost_edges": int(min(STEADY_EDGES) - np.searchsorted(edges["sl_copy"],
                                                                                  steady["sl_copy"][0]))}

    gates = {"a": (waves["v(xsteer.on_a)"], waves["v(xsteer.off_a)"]),
             "b": (waves["v(xsteer.on_b)"], waves["v(xsteer.off_b)"])}
    breaks = break_delays(time, gates, vdd, steady["sl_copy"])
    rise_break, fall_break = split_rise_fall(breaks, indices, True)
    figures["break_rise_ps"], figures["break_fall_ps"] = rise_break * 1e12, fall_break * 1e12

    # effective load capacitances from the charge of each edge
    width = 0.8 * UNIT_INTERVAL
    for key, probe, stage in (("sl_load_c", "i(vprobe_sl)", "sl"), ("slb_load_c", "i(vprobe_slb)", "sl"),
                              ("deskew_input_charge_c", "i(vprobe_in)", "deskew_in"),
                              ("sl_copy_load_c", "i(vprobe_copy)", "sl_copy"),
                              ("slb_copy_load_c", "i(vprobe_copyb)", "sl_copy")):
        figures[key] = edge_charge(time, waves[probe], steady[stage] - width / 2, width) / vdd
    return figures, edges, steady


def deskew_deck(corner, ports, loads, points, name):
    lines = head(corner, "Deskew delay at every code on the steady strobe", power_up=True)
    lines.append(replay("in", "deskew_in", points))
    for code in range(CODES):
        lines += [instance(f"xdeskew{code}", "deskew", ports, sl_delayed="deskew_in", **code_nodes("code", code),
                           sl_copy=f"copy{code}", slb_copy=f"copyb{code}", vdd="vdd", vss="0"),
                  f"cload{code} copy{code} 0 {loads['sl_copy_load_c']:.6g}",
                  f"cloadb{code} copyb{code} 0 {loads['slb_copy_load_c']:.6g}"]
    lines += transient(points[-1][0], "2p", True)
    save = ["v(deskew_in)"] + [f"v(copy{code})" for code in range(CODES)]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def deskew_figures(waves, vdd, inputs, rising, reference):
    """Rise and fall delay at every code on the input edges given by time and direction (ps).

    Each code's output edge is the one of the same direction nearest to its input edge plus the
    previous code's delay, starting from the reference at code 0, because a high code can swallow
    one of the narrow first pulses and its delay can pass a strobe period. The cells here carry
    capacitors for the steering and demux, so every code is moved by the difference at code 0
    from the reference, the cell with its real loads in the strobe path run.
    """
    time = waves["time"]
    rail = vdd if np.interp(SETTLE, time, waves["v(deskew_in)"]) > vdd / 2 else 0.0
    expected = {True: reference[0] * 1e-12, False: reference[1] * 1e-12}
    rises, falls = [], []
    for code in range(CODES):
        node = f"v(copy{code})"
        check_settled(time, waves[node], SETTLE, vdd, node, rail=rail)
        delays = {True: [], False: []}
        for edge, up in zip(inputs, rising):
            outputs = edges_after(time, waves[node], vdd / 2, +1 if up else -1, SETTLE)
            if outputs.size == 0:
                raise MeasureError(f"deskew code {code} has no output edge")
            nearest = outputs[np.argmin(np.abs(outputs - edge - expected[up]))]
            if abs(nearest - edge - expected[up]) > UNIT_INTERVAL / 2:
                raise MeasureError(f"deskew code {code} has no output edge near its expected delay")
            delays[up].append(nearest - edge)
        if not delays[True] or not delays[False]:
            raise MeasureError("need rising and falling deskew input edges")
        expected = {up: float(np.mean(values)) for up, values in delays.items()}
        rises.append(expected[True] * 1e12)
        falls.append(expected[False] * 1e12)
    correction = (reference[0] - rises[0], reference[1] - falls[0])
    if max(map(abs, correction)) > UNIT_INTERVAL * 1e12 / 4:
        raise MeasureError(f"deskew code 0 differs from the strobe path run by {correction} ps")
    rises = [value + correction[0] for value in rises]
    falls = [value + correction[1] for value in falls]
    return rises, falls, correction


def receiver_deck(corner, ports, loads, rx_t, rx_c, name):
    lines = head(corner, "Strobe receiver's shift of sl per mV of offset")
    lines += [replay("rx_t", "rx_t", rx_t), replay("rx_c", "rx_c", rx_c)]
    for label, offset in (("zero", 0.0), ("plus", RECEIVER_OFFSET), ("minus", -RECEIVER_OFFSET)):
        lines += [f"voffset_{label} rx_t t_{label} {-offset:.6g}",
                  instance(f"xrx_{label}", "strobe_receiver", ports, strobe_t=f"t_{label}", strobe_c="rx_c",
                           **code_nodes("trim", 16), sl=f"sl_{label}", slb=f"slb_{label}", vdd="vdd", vss="0"),
                  f"cload_{label} sl_{label} 0 {loads['sl_load_c']:.6g}",
                  f"cloadb_{label} slb_{label} 0 {loads['slb_load_c']:.6g}"]
    lines += transient(rx_t[-1][0], "2p", False)
    save = ["v(sl_zero)", "v(sl_plus)", "v(sl_minus)"]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def receiver_shift(waves, vdd):
    """sl crossing shift in ps per mV: an offset on strobe_t moves rises early and falls late."""
    time = waves["time"]
    shifts = []
    for direction in (+1, -1):
        zero = crossings(time, waves["v(sl_zero)"], vdd / 2, direction)
        for label, sign in (("plus", +1), ("minus", -1)):
            moved = crossings(time, waves[f"v(sl_{label})"], vdd / 2, direction)
            if moved.size != zero.size or zero.size == 0:
                raise MeasureError("the offset receivers do not switch with the reference one")
            shifts.append(-np.mean(moved - zero) * direction * sign)
    shift = float(np.mean(shifts))
    if shift <= 0:
        raise MeasureError("the receiver's crossings do not move with its offset")
    return shift * 1e12 / (RECEIVER_OFFSET * 1e3)


def trim_deck(corner, ports, levels):
    strobe = levels["strobe_dc"]
    lines = head(corner, "Strobe receiver offset against the trim code")
    lines += ["vshift shift 0 0", f"bt strobe_t 0 v = {strobe:.6g} + v(shift)/2",
              f"bc strobe_c 0 v = {strobe:.6g} - v(shift)/2"]
    codes = (0, 16, 31)
    for code in codes:
        lines.append(instance(f"xrx{code}", "strobe_receiver", ports, strobe_t="strobe_t", strobe_c="strobe_c",
                              **code_nodes("trim", code), sl=f"sl{code}", slb=f"slb{code}", vdd="vdd", vss="0"))
    # the dc transfer of sl has no hysteresis, so one sweep direction is enough
    analyses = [f"dc vshift {-TRIM_SWEEP} {TRIM_SWEEP} {TRIM_STEP}"]
    for code in codes:
        analyses += [f"meas dc offset{code} when v(sl{code})={corner.vdd / 2:.6g}",
                     f"let offset{code}_mv = offset{code}*1e3"]
    prints = [f"offset{code}_mv" for code in codes]
    return "\n".join(lines + control(analyses, prints)) + "\n", prints


def gate_deck(corner, ports, loads, name):
    lines = head(corner, "Read gate delay at every fine code", [lane_decks(corner) / "logic_driver.spice"])
    lines += [f"vgate_src gate_src 0 pwl(0 0 {GATE_START:.4e} 0 {GATE_START + 20e-12:.4e} {{vdd}})",
              "xdriver gate_src gate_in vdd 0 logic_driver"]
    tap_load = 2 * loads["gate_pin_c"] + loads["demux_gate_c"]
    for code in range(GATE_FINE_CODES):
        route = f"wg{code}_"
        lines += [instance(f"xdelay{code}", "gate_delay", ports, sl="0", slb="vdd", gate_in="gate_in",
                           **code_nodes("fine", code, 3), sl_delayed=f"sld{code}", slb_delayed=f"slbd{code}",
                           gate=f"{route}_mid", rclk=f"rclk{code}", vdd="vdd", vss="0"),
                  f"crclk{code} rclk{code} 0 5f"]
        lines += byte_routes({"gate": route}, f"xbundle{code}_")
        lines += [f"c{route}{tap} {route}{tap} 0 {tap_load:.6g}" for tap in BIT_TAPS]
    # gate_delay's blanking latches stall trap integration at a 5 ps step limit
    lines += transient(GATE_STOP, "1p", False)
    save = ["v(gate_in)"] + [f"v(wg{code}_{VICTIM_TAP})" for code in range(GATE_FINE_CODES)]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def gate_figures(waves, vdd):
    time = waves["time"]
    check_settled(time, waves["v(gate_in)"], GATE_START, vdd, "gate_in", rail=0.0)
    start = edges_after(time, waves["v(gate_in)"], vdd / 2, +1, GATE_START)
    if start.size != 1:
        raise MeasureError(f"gate_in rose {start.size} times")
    delays = []
    for code in range(GATE_FINE_CODES):
        wave = waves[f"v(wg{code}_{VICTIM_TAP})"]
        check_settled(time, wave, GATE_START, vdd, f"gate at fine code {code}", rail=0.0)
        rise = edges_after(time, wave, vdd / 2, +1, GATE_START)
        if rise.size != 1:
            raise MeasureError(f"the gate at fine code {code} rose {rise.size} times")
        delays.append((rise[0] - start[0]) * 1e12)
    return delays


def channel_edges(edge, threshold, high, low, step):
    """Linear pin edges (fall, rise) with the slope that the channel's own edge has where it
    crosses threshold; edge is the far-end response to a pull-down step on a uniform grid."""
    edge = np.asarray(edge, dtype=float)
    final = edge[-1]
    if not high > threshold > low or not np.isfinite(final) or final <= 0:
        raise MeasureError("the trip level must lie between the pin's levels on a rising channel edge")
    slope = np.gradient(edge, step)
    durations = []
    for fraction in ((high - threshold) / (high - low), (threshold - low) / (high - low)):
        reached = np.nonzero(edge >= fraction * final)[0]
        if reached.size == 0 or reached[0] == 0 or slope[reached[0]] <= 0:
            raise MeasureError("the channel edge does not rise through the trip level")
        durations.append(final / slope[reached[0]])
    return tuple(durations)


def data_edge(termination):
    """The data channel's far-end response at rx to the bench DRAM's pull-down, 0.5 ps grid."""
    name = pulse.channel_names(BIT_LOSS_DB)["coupled"]
    transfer = pulse.far_transfer(name, DATA_PULL_DOWN, termination["termination_ohm"], drive="v",
                                  observe="v")
    return pulse.edge_response(transfer, step_ps=0.5, points=4000), 0.5e-12


def bit_deck(corner, ports, levels, vtrip, trip, name, edges=(PIN_EDGE, PIN_EDGE)):
    """Comparators A and B at code 16 into the steering: delay and the transmission gate.

    edges gives the pin's fall and rise times; the first edge falls.
    """
    strobe = levels["strobe_dc"]
    high, low = corner.vdd, levels["rx_data_low"]
    lines = head(corner, "Comparator delay and the steering's transmission gate")
    points, level, now = [(0, high)], high, BIT_START
    for duration in edges:
        following = low if level == high else high
        points += [(now, level), (now + duration, following)]
        level, now = following, now + max(0.45e-9, duration + BIT_EDGE_GAP)
    points.append((now, level))
    lines.append(pwl("vpin", "pin", points))
    lines += [f"vtrip vtrip 0 {vtrip:.6g}",
              f".ic v(xa.strobe_filtered)={strobe:.6g} v(xb.strobe_filtered)={strobe:.6g}"]
    trip_node = "vtrip"
    lines += [f"vstrobe strobe 0 {strobe:.6g}",
              comparator_line(ports, "xa", "pin", "strobe", "vdd", trip_node, "out_a"),
              comparator_line(ports, "xb", "pin", "strobe", "vdd", trip_node, "out_b"),
              instance("xsteer", "steering", ports, out_a="out_a", out_b="out_b", sl_copy="0", sn="sn",
                       vdd="vdd", vss="0"),
              "csn sn 0 {3f*cap_scale}"]
    lines += transient(now, "2p", True)
    save = ["v(pin)", "v(out_a)", "v(out_b)", "v(xsteer.held)", "v(xsteer.on_a)"]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n", strobe + trip


def bit_figures(waves, vdd, threshold):
    """Comparator delay from the pin's crossing of strobe plus trip; out to held on each edge.

    A change is timed on the comparator connected to held, which carries the held node, and the
    output leaving its rail on the other one, because a departing comparator has already been
    taken off held by the steering.
    """
    time = waves["time"]
    for node in ("v(out_a)", "v(out_b)", "v(xsteer.held)"):
        check_settled(time, waves[node], BIT_START, vdd, node, rail=vdd)
    pin_edges = edges_after(time, waves["v(pin)"], threshold, 0, BIT_START)
    if pin_edges.size != 2:
        raise MeasureError(f"{pin_edges.size} pin edges, 2 expected")
    for side in "ab":
        if edges_after(time, waves[f"v(out_{side})"], vdd / 2, 0, BIT_START).size != 2:
            raise MeasureError(f"out_{side} did not make 2 edges")
    held_edges = edges_after(time, waves["v(xsteer.held)"], vdd / 2, 0, BIT_START)
    if held_edges.size != 2:
        raise MeasureError(f"held crossed mid-rail {held_edges.size} times, 2 expected")

    # the pin falls first
    figures, tg = {}, []
    for pin, held, sense in zip(pin_edges, held_edges, ("fall", "rise")):
        before = np.searchsorted(time, pin) - 1
        connected, other = ("a", "b") if waves["v(xsteer.on_a)"][before] > vdd / 2 else ("b", "a")
        out = waves[f"v(out_{connected})"]
        delay = edges_after(time, out, vdd / 2, 0, pin)[0] - pin
        if delay <= 0:
            raise MeasureError("an output edge comes before its pin edge")
        level, direction = (0.9 * vdd, -1) if sense == "fall" else (0.1 * vdd, +1)
        leave = edges_after(time, waves[f"v(out_{other})"], level, direction, pin)
        if leave.size == 0:
            raise MeasureError("the output never leaves its rail")
        out_cross = crossings(time, out, vdd / 2)
        out_cross = out_cross[(out_cross > pin) & (out_cross < held)]
        if out_cross.size == 0:
            raise MeasureError("held moved before the connected comparator's output")
        tg.append(held - out_cross[-1])
        figures[f"delay_{sense}_ps"] = delay * 1e12
        figures[f"leave_{sense}_ps"] = (leave[0] - pin) * 1e12
    figures["tg_delay_ps"] = float(np.mean(tg)) * 1e12
    return figures


def slew_table(fast, slow, swing_mv, fast_edges, slow_edges):
    """Delays against the pin's slope at the trip level (mV/ps, rising order) for each output edge."""
    table = {}
    for index, sense in enumerate(("fall", "rise")):
        slopes = [swing_mv / (fast_edges[index] * 1e12), swing_mv / (slow_edges[index] * 1e12)]
        if not slopes[1] < slopes[0]:
            raise MeasureError("the channel's edge is not slower than the fast bit deck's")
        table[sense] = {"slope_mv_per_ps": slopes[::-1],
                        "delay_ps": [slow[f"delay_{sense}_ps"], fast[f"delay_{sense}_ps"]],
                        "leave_ps": [slow[f"leave_{sense}_ps"], fast[f"leave_{sense}_ps"]]}
    return table


# Comparator inertia

def channel_pulse(edge, step, width, start, time):
    """A pin pulse through the channel, 1 at its peak: the edge response less itself width
    later, its first edge passing half way at start."""
    grid = np.arange(edge.size) * step
    unit = edge / edge[-1]
    middle = grid[np.argmax(unit >= 0.5)]

    def shape(at):
        return np.interp(at + middle, grid, unit, left=0.0, right=1.0)

    peak = np.max(shape(grid) - shape(grid - width))
    return (shape(time - start) - shape(time - start - width)) / peak


def inertia_pins(corner, levels, trip, edge, step):
    """Pin waveform of each pulse train (V) on a 1 ps grid: pulses from the far rail that pass
    the trip point by the given heights."""
    count = max(len(heights) for _, _, heights in INERTIA_PULSES.values())
    time = np.arange(0.0, INERTIA_START + count * INERTIA_SPACING, 1e-12)
    threshold = levels["strobe_dc"] + trip
    pins = {}
    for name, (sign, width, heights) in INERTIA_PULSES.items():
        rail = levels["rx_data_low"] if sign > 0 else corner.vdd
        pin = np.full_like(time, rail)
        for index, height in enumerate(heights):
            target = threshold + sign * height * 1e-3
            pin += (target - rail) * channel_pulse(edge, step, width * UNIT_INTERVAL,
                                                   INERTIA_START + index * INERTIA_SPACING, time)
        pins[name] = pin
    return time, pins


def inertia_deck(corner, ports, levels, vtrip, termination, pins, name):
    """One comparator on each pulse train, driven through the channel's impedance at rx."""
    strobe = levels["strobe_dc"]
    source = termination["series_ohm"] + 1 / (1 / termination["termination_ohm"] + 1 / Z0)
    lines = head(corner, "Comparator response to short pin excursions")
    lines += [f"vtrip vtrip 0 {vtrip:.6g}", f"vstrobe strobe 0 {strobe:.6g}"]
    time, trains = pins
    for train, pin in trains.items():
        lines += [replay(f"source_{train}", f"source_{train}", replay_points(time, pin, 0.0, time[-1],
                                                                             tolerance=0.2e-3)),
                  f"rsource_{train} source_{train} pin_{train} {source:.4g}",
                  comparator_line(ports, f"x{train}", f"pin_{train}", "strobe", "vdd", "vtrip", f"out_{train}"),
                  f".ic v(x{train}.strobe_filtered)={strobe:.6g}",
                  f"cout_{train} out_{train} 0 {{1f*cap_scale}}"]
    lines += transient(time[-1], INERTIA_MAX_STEP, True)
    save = [f"v(pin_{train})" for train in trains] + [f"v(out_{train})" for train in trains]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def saved(waves, name):
    if name not in waves:
        raise MeasureError(f"the raw file has no {name}")
    return waves[name]


def inertia_outcomes(waves, vdd):
    """For every pulse, whether out crossed mid-rail and when (s), from the deck's own waves."""
    time = saved(waves, "time")
    outcomes = {}
    for train, (sign, _, heights) in INERTIA_PULSES.items():
        out = saved(waves, f"v(out_{train})")
        rail = 0.0 if sign > 0 else vdd
        windows = pulse_windows(len(heights))
        check_settled(time, out, windows[0][0], vdd, f"out of the {train} train", rail=rail)
        found = []
        for index, (start, stop) in enumerate(windows):
            check_settled(time, out, stop, vdd, f"out after pulse {index} of the {train} train", rail=rail)
            moved = edges_after(time, out, vdd / 2, sign, start)
            moved = moved[moved < stop]
            found.append(float(moved[0]) if moved.size else None)
        outcomes[train] = found
    return outcomes


def overdrive_mv(time, pin, threshold, step=INERTIA_STEP):
    """Pin less the trip level (mV) on a uniform grid (s) from the first sample."""
    if len(time) < 2 or time[-1] - time[0] < 2 * step:
        raise MeasureError("too short a run for the inertia law")
    grid = np.arange(time[0], time[-1], step)
    return grid, (np.interp(grid, time, pin) - threshold) * 1e3


def law_crossings(grid, level, threshold, sign, windows):
    """The law's first crossing past +threshold (sign +1) or -threshold (sign -1) inside each
    window (s), or None; level is its response on the uniform grid."""
    found = grid[0] + inertia.entries(level, threshold, sign) * (grid[1] - grid[0])
    first = []
    for start, stop in windows:
        inside = found[(found >= start) & (found < stop)]
        first.append(float(inside[0]) if inside.size else None)
    return first


def pulse_windows(count):
    return [(INERTIA_START + index * INERTIA_SPACING - INERTIA_LEAD,
             INERTIA_START + (index + 1) * INERTIA_SPACING - INERTIA_LEAD) for index in range(count)]


def pulse_excursions(waves, vdd, threshold):
    """The pulse deck as excursions for the fit: (grid, overdrive, events), each event (sign,
    group, window, out's mid-rail time or None)."""
    outcomes = inertia_outcomes(waves, vdd)
    found = []
    for train, (sign, _, heights) in INERTIA_PULSES.items():
        grid, overdrive = overdrive_mv(waves["time"], saved(waves, f"v(pin_{train})"), threshold)
        events = [(sign, "pulse", window, out) for window, out in zip(pulse_windows(len(heights)), outcomes[train])]
        found.append((grid, overdrive, events))
    return found


def bit_excursions(bit_runs):
    """The bit decks' edges as excursions, timed on the comparator connected to held."""
    found = []
    for waves, figures, threshold in bit_runs:
        time = waves["time"]
        pins = edges_after(time, waves["v(pin)"], threshold, 0, BIT_START)
        grid, overdrive = overdrive_mv(time, waves["v(pin)"], threshold)
        events = [(sign, f"bit_{sense}", (pin - UNIT_INTERVAL, pin + 2 * UNIT_INTERVAL),
                   pin + figures[f"delay_{sense}_ps"] * 1e-12)
                  for pin, sense, sign in zip(pins, ("fall", "rise"), (-1, +1))]
        found.append((grid, overdrive, events))
    return found


def judge_sign(excursions, levels, sign, clips):
    """The best threshold for one sign. The furthest response that left out still and the least
    that moved it bracket the threshold, which is then placed for the least timing spread.
    Returns the overlap of the bracket (mV, zero when it is open), the threshold, the timing
    residuals (sum of squares in ps^2 and count, each group about its own mean), wrong calls
    and each group's mean delay (ps), or None when no threshold fits within the clips."""
    still, answered = -math.inf, math.inf
    for (grid, _, events), level in zip(excursions, levels):
        for event_sign, _, (start, stop), out in events:
            if event_sign != sign:
                continue
            inside = (grid >= start) & (grid < stop)
            peak = float(np.max(sign * level[inside]))
            if out is None:
                still = max(still, peak)
            else:
                answered = min(answered, peak)
    overlap = still - answered
    if overlap >= 0:
        candidates = [0.5 * (still + answered)]
    else:
        candidates = still + (answered - still) * np.linspace(0.1, 0.9, INERTIA_THRESHOLD_STEPS)
    best = None
    for threshold in candidates:
        # the peaking pair answers a two-UI pulse that only reaches the trip point, so a
        # threshold may sit a little below zero
        if not -clips < threshold < clips:
            continue
        wrong, lags = 0, {}
        for (grid, _, events), level in zip(excursions, levels):
            chosen = [event for event in events if event[0] == sign]
            crossed = law_crossings(grid, level, threshold, sign, [event[2] for event in chosen])
            for (_, group, _, out), law_time in zip(chosen, crossed):
                if (law_time is None) != (out is None):
                    wrong += 1
                elif out is not None:
                    lags.setdefault(group, []).append((out - law_time) * 1e12)
        squares = sum(float(np.sum(np.square(np.subtract(values, np.mean(values))))) for values in lags.values())
        count = sum(len(values) for values in lags.values())
        if best is None or squares / max(count, 1) < best[2] / max(best[3], 1):
            best = (max(overlap, 0.0), float(threshold), squares, count, wrong,
                    {group: float(np.mean(values)) for group, values in lags.items()})
    return best


def pulse_overdrives(pulses):
    """Per train of the pulse deck, the least height (mV) from which every taller pulse moved
    out: the overdrive that a lone one-UI or two-UI bit after a long run needs. NaN when the
    tallest pulse stayed."""
    found = {}
    for (train, (_, _, heights)), (_, _, events) in zip(INERTIA_PULSES.items(), pulses):
        least = math.nan
        for height, event in sorted(zip(heights, events), key=lambda pair: pair[0], reverse=True):
            if event[3] is None:
                break
            least = float(height)
        found[f"overdrive_{train}_mv"] = least
    return found


def fit_inertia(excursions):
    """Time constant, clips and the two thresholds of the law. The first choice is the law whose
    thresholds separate the pulses that moved out from those that did not, or else the least
    overlap (mV), and the second the least timing spread, from a coarse grid refined twice."""
    for sign in (+1, -1):
        calls = [out is not None for _, _, events in excursions for event_sign, group, _, out in events
                 if event_sign == sign and group == "pulse"]
        if all(calls) or not any(calls):
            raise MeasureError("the inertia pulses of one sign all move or all stay, so they bracket no law")

    def judge(rule):
        levels = [inertia.response(overdrive, INERTIA_STEP * 1e12, rule) for _, overdrive, _ in excursions]
        clips = min(rule["clip_low_mv"], rule["clip_high_mv"])
        rising = judge_sign(excursions, levels, +1, clips)
        falling = judge_sign(excursions, levels, -1, clips)
        if rising is None or falling is None:
            return None
        count = rising[3] + falling[3]
        rms = math.sqrt((rising[2] + falling[2]) / count) if count else math.inf
        return ((rising[0] + falling[0], rms),
                {**rule, "threshold_rise_mv": rising[1], "threshold_fall_mv": falling[1]},
                rising[4] + falling[4], {+1: rising[5], -1: falling[5]})

    def best_of(taus, clips_low, clips_high, ratios):
        best = None
        for tau in taus:
            for clip_low in clips_low:
                for clip_high in clips_high:
                    for ratio in ratios:
                        found = judge({"tau_ps": float(tau), "clip_low_mv": float(clip_low),
                                       "clip_high_mv": float(clip_high), "zero_ratio": float(ratio)})
                        if found is not None and (best is None or found[0] < best[0]):
                            best = found
        if best is None:
            raise MeasureError("no inertia law puts its thresholds inside its clips")
        return best

    best = best_of(INERTIA_TAUS, INERTIA_CLIPS, INERTIA_CLIPS, INERTIA_ZERO_RATIOS)
    scales = np.array([0.8, 0.9, 1.0, 1.1, 1.25])
    for _ in range(INERTIA_REFINEMENTS):
        rule = best[1]
        # a single-pole best (ratio 0) scales to 0 alone, so it is judged once, not five times
        best = best_of(rule["tau_ps"] * scales, rule["clip_low_mv"] * scales, rule["clip_high_mv"] * scales,
                       np.unique(rule["zero_ratio"] * scales))
    (overlap, rms), rule, wrong, by_sign = best
    return rule, {"inertia_overlap_mv": overlap, "inertia_wrong_calls": wrong, "inertia_timing_rms_ps": rms,
                  "inertia_pulse_delay_rise_ps": by_sign[+1].get("pulse", math.nan),
                  "inertia_pulse_delay_fall_ps": by_sign[-1].get("pulse", math.nan)}


def law_delays(rule, bit_runs):
    """Delays from the law's crossing to out at mid-rail and to out leaving its rail, anchored on
    the bit decks' edges, which carry the steering as load; the mean over both edge speeds, and
    the widest spread between them (ps)."""
    found = {key: [] for key in ("delay_rise_ps", "delay_fall_ps", "leave_rise_ps", "leave_fall_ps")}
    for (waves, figures, _), (grid, overdrive, events) in zip(bit_runs, bit_excursions(bit_runs)):
        level = inertia.response(overdrive, INERTIA_STEP * 1e12, rule)
        for sign, group, window, out in events:
            sense = group.split("_")[1]
            crossing = law_crossings(grid, level, rule[f"threshold_{sense}_mv"], sign, [window])[0]
            if crossing is None:
                raise MeasureError(f"the inertia law never answers the bit deck's {sense}ing edge")
            lag = out - crossing
            found[f"delay_{sense}_ps"].append(lag * 1e12)
            found[f"leave_{sense}_ps"].append((lag * 1e12 - figures[f"delay_{sense}_ps"]
                                               + figures[f"leave_{sense}_ps"]))
    for key, values in found.items():
        if min(values) <= 0:
            raise MeasureError(f"the inertia law lags the bit deck's output ({key})")
    spread = max(float(np.ptp(values)) for values in found.values())
    return {key: float(np.mean(values)) for key, values in found.items()}, spread


# Orchestration

class Characterisation:
    def __init__(self, corner, folder=None):
        self.corner = corner
        self.simulator = Simulator(folder or corner.run / "characterise")
        self.ports = cell_ports(Path(corner.netlist).read_text())
        for cell in ("termination", "comparator", "strobe_receiver", "gate_delay", "deskew", "steering", "demux"):
            if cell not in self.ports:
                raise MeasureError(f"the netlist has no cell {cell}")
        if "trip_bias" not in self.ports or "vtrip" not in self.ports["comparator"]:
            raise MeasureError("the netlist needs the trip_bias cell and the comparator's vtrip port")

    def run(self):
        corner, sim, ports = self.corner, self.simulator, self.ports
        vdd = corner.vdd

        text, prints = termination_deck(corner)
        termination, levels = termination_figures(sim.run("termination", text, prints).values, vdd)
        sim.run("trip_bias", trip_bias_deck(corner, ports, "trip_bias"))
        vtrips = [trip_bias_level(read_raw(sim.folder / f"trip_bias_{code}.raw")) for code in range(CODES)]
        text, prints = loads_deck(corner, ports, levels, vtrips[TRIP_CODE_MIDDLE])
        loads, lowpass = load_figures(sim.run("loads", text, prints).values)
        text, prints = equaliser_deck(corner, ports, levels, vtrips[TRIP_CODE_MIDDLE])
        equaliser_current = sim.run("equaliser", text, prints).values["equaliser_current"]
        equaliser = equaliser_figures(sim.folder)

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            channel_job = pool.submit(self._strobe_channel, loads)
            coarse_job = pool.submit(self._trip, levels, vtrips, COARSE_CODES, None, "trip_coarse")

            route, rx_t, rx_c = channel_job.result()
            path_job = pool.submit(self._strobe_path, loads, rx_t, rx_c)

            coarse, _ = coarse_job.result()
            estimate = [coarse[code]["trip"] for code in COARSE_CODES]
            centres = list(np.interp(np.arange(CODES), COARSE_CODES, estimate))
            fine_job = pool.submit(self._trip, levels, vtrips, range(CODES), centres, "trip_fine")
            check_job = pool.submit(self._trip_check, levels, centres[TRIP_CODE_MIDDLE], vtrips[TRIP_CODE_MIDDLE])

            path, path_edges, path_steady, path_waves = path_job.result()
            loads.update({key: path[key] for key in ("sl_load_c", "slb_load_c", "sl_copy_load_c",
                                                     "slb_copy_load_c")})
            reference = (path["deskew_code0_path_rise_ps"], path["deskew_code0_path_fall_ps"])
            deskew_job = pool.submit(self._deskew, loads, path_waves, path_edges, path_steady, reference)
            receiver_job = pool.submit(self._receiver, loads, path_waves, path_edges)
            gate_job = pool.submit(self._gate, loads)
            trim_job = pool.submit(self._trim, levels)

            fine, fine_waves = fine_job.result()
            check_fine_ramp(fine, centres, list(range(CODES)), levels["strobe_dc"])
            bit_job = pool.submit(self._bit, levels, vtrips[TRIP_CODE_MIDDLE], fine[TRIP_CODE_MIDDLE]["trip"],
                                  termination)
            inertia_job = pool.submit(self._inertia, levels, vtrips[TRIP_CODE_MIDDLE],
                                      fine[TRIP_CODE_MIDDLE]["trip"], termination)

            deskew_rise, deskew_fall, deskew_correction = deskew_job.result()
            ps_per_mv = receiver_job.result()
            gate_fine = gate_job.result()
            trim = trim_job.result()
            bit, slew, bit_runs = bit_job.result()
            pulses = inertia_job.result()
            real_bias = check_job.result()
        rule, inertia_fit = fit_inertia(pulses + bit_excursions(bit_runs))
        delays, inertia_fit["inertia_delay_spread_ps"] = law_delays(rule, bit_runs)

        middle = fine[TRIP_CODE_MIDDLE]
        turn = RAMP_START + 2 * FINE_HALF_SPAN / FINE_RATE
        gain = ramp_gain(fine_waves["time"], fine_waves[f"v(pin{TRIP_CODE_MIDDLE})"],
                         fine_waves[f"v(xcmp{TRIP_CODE_MIDDLE}.amp)"], levels["strobe_dc"] + middle["trip"],
                         GAIN_WINDOW, RAMP_START, turn)
        parameters = {
            **corner.settings(),
            **termination,
            "equaliser": equaliser,
            "comparator": {
                "trip_mv": [fine[code]["trip"] * 1e3 for code in range(CODES)], "gain": gain,
                "lowpass_ps": lowpass, "delay_rise_ps": bit["delay_rise_ps"], "delay_fall_ps": bit["delay_fall_ps"],
                "leave_rise_ps": bit["leave_rise_ps"], "leave_fall_ps": bit["leave_fall_ps"],
                "pin_edge_fall_ps": self.pin_edges[0] * 1e12, "pin_edge_rise_ps": self.pin_edges[1] * 1e12,
                "slew": slew, "inertia": {**rule, **delays},
                "departure_mv": middle["departure"] * 1e3,
                "strobe_route_ps": 0.5 * (route["strobe_route_t_ps"] + route["strobe_route_c_ps"]),
                "strobe_route_t_ps": route["strobe_route_t_ps"], "strobe_route_c_ps": route["strobe_route_c_ps"],
                "ramp_lag_mv": middle["lag"] * 1e3, "strobe_dc_v": levels["strobe_dc"],
                "vtrip_v": vtrips, "trip_real_bias_mv": real_bias["trip"] * 1e3,
                "rx_data_low_v": levels["rx_data_low"]},
            "strobe_path": {
                "receiver_rise_ps": path["receiver_rise_ps"], "receiver_fall_ps": path["receiver_fall_ps"],
                "gate_delay_ps": 0.5 * (path["gate_delay_rise_ps"] + path["gate_delay_fall_ps"]),
                "byte_wire_ps": 0.5 * (path["byte_wire_rise_ps"] + path["byte_wire_fall_ps"]),
                "deskew_rise_ps": deskew_rise, "deskew_fall_ps": deskew_fall,
                "trim_step_mv": trim["trim_step_mv"], "ps_per_mv": ps_per_mv,
                "gate_fine_ps": gate_fine, "gate_code0_ps": gate_fine[0],
                "code0_rise_ps": path["strobe_path_code0_rise_ps"],
                "code0_fall_ps": path["strobe_path_code0_fall_ps"],
                "receiver_offset_code16_mv": trim["offset_code16_mv"]},
            "steering": {"tg_delay_ps": bit["tg_delay_ps"],
                         "break_ps": 0.5 * (path["break_rise_ps"] + path["break_fall_ps"]),
                         "break_rise_ps": path["break_rise_ps"], "break_fall_ps": path["break_fall_ps"]},
        }
        figures = self._figures(parameters, path, route, loads, fine, deskew_correction)
        figures["equaliser_current_ua"] = equaliser_current * 1e6
        for code, entry in enumerate(equaliser["codes"]):
            figures[f"equaliser_gain_4ghz_db_code{code}"] = entry["gain_4ghz_db"]
            figures[f"equaliser_dc_gain_code{code}"] = entry["dc_gain"]
            for kind in ("zeros", "poles"):
                for index, value in enumerate(entry[f"{kind}_ghz"]):
                    figures[f"equaliser_{kind[:-1]}{index + 1}_ghz_code{code}"] = value
        figures.update({f"inertia_{key}": value for key, value in parameters["comparator"]["inertia"].items()})
        figures.update(inertia_fit)
        figures.update(pulse_overdrives(pulses))
        return parameters, figures

    def _strobe_channel(self, loads):
        name = "strobe_channel"
        result = self.simulator.run(name, strobe_channel_deck(self.corner, self.ports, loads, name), raw=True)
        route, reference = strobe_channel_figures(result.waves)
        # replay from just before the first toggling edge, so the path decks see every edge
        time, start = result.waves["time"], reference[0] - 0.4 * UNIT_INTERVAL
        rx_t = replay_points(time, result.waves["v(wt4)"], start, time[-1], SETTLE, 0.1e-3)
        rx_c = replay_points(time, result.waves["v(wc5)"], start, time[-1], SETTLE, 0.1e-3)
        return route, rx_t, rx_c

    def _strobe_path(self, loads, rx_t, rx_c):
        name = "strobe_path"
        result = self.simulator.run(name, strobe_path_deck(self.corner, self.ports, loads, rx_t, rx_c, name),
                                    raw=True)
        figures, edges, steady = strobe_path_figures(result.waves, self.corner.vdd)
        return figures, edges, steady, result.waves

    def _trip_check(self, levels, centre, vtrip):
        name = "trip_check"
        text, turn = trip_check_deck(self.corner, self.ports, levels, centre, name, vtrip)
        waves = self.simulator.run(name, text, raw=True).waves
        check_settled(waves["time"], waves["v(out)"], RAMP_START, self.corner.vdd, "the output", rail=0.0)
        result = ramp_trip(waves["time"], waves["v(pin)"], waves["v(out)"], self.corner.vdd, RAMP_START, turn,
                           levels["strobe_dc"])
        check_fine_ramp({"real": result}, [centre], ["real"], levels["strobe_dc"])
        return result

    def _trip(self, levels, vtrips, codes, centres, name):
        codes = list(codes)
        text, turn = trip_deck(self.corner, self.ports, levels, vtrips, codes, centres, name)
        result = self.simulator.run(name, text, raw=True)
        return trip_figures(result.waves, codes, centres, levels, self.corner.vdd, turn), result.waves

    def _deskew(self, loads, waves, edges, steady, reference):
        inputs = edges["deskew_in"]
        first = int(np.searchsorted(inputs, steady["deskew_in"][0])) - DESKEW_SETTLE_EDGES
        if first < 1:
            raise MeasureError("too few deskew input edges before the steady ones")
        start = 0.5 * (inputs[first - 1] + inputs[first])
        tail = DESKEW_TAIL_RATIO * max(reference) * 1e-12 + 40e-12
        stop = steady["deskew_in"][-1] + min(max(tail, DESKEW_TAIL[0]), DESKEW_TAIL[1])
        if stop > waves["time"][-1]:
            raise MeasureError("the strobe path run ends before the deskew replay")
        points = replay_points(waves["time"], waves[f"v(ws{VICTIM_TAP})"], start, stop, SETTLE)
        name = "deskew"
        result = self.simulator.run(name, deskew_deck(self.corner, self.ports, loads, points, name), raw=True)
        rising = [index % 2 == 0 for index in STEADY_EDGES]
        return deskew_figures(result.waves, self.corner.vdd, steady["deskew_in"] - start + SETTLE, rising,
                              reference)

    def _receiver(self, loads, waves, edges):
        rx = edges["rx"]
        first = min(STEADY_EDGES) - RECEIVER_SETTLE_EDGES
        start = 0.5 * (rx[first - 1] + rx[first])
        stop = rx[max(STEADY_EDGES)] + UNIT_INTERVAL
        time = waves["time"]
        rx_t = replay_points(time, waves["v(rx_t)"], start, stop, tolerance=0.1e-3)
        rx_c = replay_points(time, waves["v(rx_c)"], start, stop, tolerance=0.1e-3)
        name = "receiver_shift"
        result = self.simulator.run(name, receiver_deck(self.corner, self.ports, loads, rx_t, rx_c, name), raw=True)
        return receiver_shift(result.waves, self.corner.vdd)

    def _trim(self, levels):
        text, prints = trim_deck(self.corner, self.ports, levels)
        values = self.simulator.run("receiver_trim", text, prints).values
        offsets = {code: values[f"offset{code}_mv"] for code in (0, 16, 31)}
        return {"trim_step_mv": abs(offsets[31] - offsets[0]) / 31, "offset_code16_mv": offsets[16]}

    def _gate(self, loads):
        name = "gate_fine"
        result = self.simulator.run(name, gate_deck(self.corner, self.ports, loads, name), raw=True)
        return gate_figures(result.waves, self.corner.vdd)

    def _bit(self, levels, vtrip, trip, termination):
        """Delays on the channel's own edges, and the same on the 70 ps edges for their slew."""
        edge, step = data_edge(termination)
        edges = channel_edges(edge, levels["strobe_dc"] + trip, self.corner.vdd, levels["rx_data_low"], step)
        self.pin_edges = edges
        found, runs = {}, []
        for name, durations in (("bit", edges), ("bit_fast", (PIN_EDGE, PIN_EDGE))):
            text, threshold = bit_deck(self.corner, self.ports, levels, vtrip, trip, name, durations)
            result = self.simulator.run(name, text, raw=True)
            found[name] = bit_figures(result.waves, self.corner.vdd, threshold)
            runs.append((result.waves, found[name], threshold))
        swing = (self.corner.vdd - levels["rx_data_low"]) * 1e3
        slew = slew_table(found["bit_fast"], found["bit"], swing, (PIN_EDGE, PIN_EDGE), edges)
        return found["bit"], slew, runs

    def _inertia(self, levels, vtrip, trip, termination):
        edge, step = data_edge(termination)
        pins = inertia_pins(self.corner, levels, trip, edge, step)
        name = "inertia"
        result = self.simulator.run(name, inertia_deck(self.corner, self.ports, levels, vtrip, termination,
                                                       pins, name), raw=True)
        return pulse_excursions(result.waves, self.corner.vdd, levels["strobe_dc"] + trip)

    def _figures(self, parameters, path, route, loads, fine, deskew_correction):
        comparator, strobe, steering = (parameters["comparator"], parameters["strobe_path"],
                                        parameters["steering"])
        figures = {key: parameters[key] for key in ("termination_ohm", "termination_strobe_ohm", "series_ohm")}
        for code, value in enumerate(comparator["trip_mv"]):
            figures[f"trip_code{code}_mv"] = value
        steps = np.diff(comparator["trip_mv"])
        figures.update({"trip_step_min_mv": float(steps.min()), "trip_step_max_mv": float(steps.max()),
                        "comparator_gain": comparator["gain"], "lowpass_ps": comparator["lowpass_ps"],
                        "delay_rise_ps": comparator["delay_rise_ps"], "delay_fall_ps": comparator["delay_fall_ps"],
                        "leave_rise_ps": comparator["leave_rise_ps"], "leave_fall_ps": comparator["leave_fall_ps"],
                        "pin_edge_fall_ps": comparator["pin_edge_fall_ps"],
                        "pin_edge_rise_ps": comparator["pin_edge_rise_ps"],
                        **{f"{key}_{sense}_fast_ps": comparator["slew"][sense][f"{key}_ps"][1]
                           for sense in ("fall", "rise") for key in ("delay", "leave")},
                        "departure_mv": comparator["departure_mv"], "ramp_lag_mv": comparator["ramp_lag_mv"],
                        "departure_spread_mv": 1e3 * float(np.ptp([fine[code]["departure"] for code in range(CODES)])),
                        "trip_real_bias_error_mv": comparator["trip_real_bias_mv"] - comparator["trip_mv"][TRIP_CODE_MIDDLE],
                        "vtrip_code16_v": comparator["vtrip_v"][TRIP_CODE_MIDDLE],
                        "strobe_route_ps": comparator["strobe_route_ps"], **route})
        figures.update({key: path[key] for key in (
            "receiver_rise_ps", "receiver_fall_ps", "gate_delay_rise_ps", "gate_delay_fall_ps",
            "byte_wire_rise_ps", "byte_wire_fall_ps", "deskew_code0_path_rise_ps", "deskew_code0_path_fall_ps",
            "strobe_path_code0_rise_ps", "strobe_path_code0_fall_ps", "strobe_path_lost_edges")})
        figures["strobe_path_code0_ps"] = 0.5 * (path["strobe_path_code0_rise_ps"]
                                                 + path["strobe_path_code0_fall_ps"])
        rises, falls = strobe["deskew_rise_ps"], strobe["deskew_fall_ps"]
        for code in range(CODES):
            figures[f"deskew_code{code}_rise_ps"] = rises[code]
            figures[f"deskew_code{code}_fall_ps"] = falls[code]
        delays = np.array([rises, falls])
        steps = np.diff(delays, axis=1)
        figures.update({"deskew_step_min_ps": float(steps.min()), "deskew_step_max_ps": float(steps.max()),
                        "deskew_range_ps": float(np.min(delays[:, -1] - delays[:, 0])),
                        "deskew_load_correction_rise_ps": deskew_correction[0],
                        "deskew_load_correction_fall_ps": deskew_correction[1]})
        figures.update({"trim_step_mv": strobe["trim_step_mv"],
                        "receiver_offset_code16_mv": strobe["receiver_offset_code16_mv"],
                        "receiver_ps_per_mv": strobe["ps_per_mv"]})
        for code, value in enumerate(strobe["gate_fine_ps"]):
            figures[f"gate_fine{code}_ps"] = value
        figures.update({"steering_tg_delay_ps": steering["tg_delay_ps"], "steering_break_ps": steering["break_ps"],
                        "steering_break_rise_ps": steering["break_rise_ps"],
                        "steering_break_fall_ps": steering["break_fall_ps"]})
        figures.update({"strobe_pin_c_ff": loads["strobe_pin_c"] * 1e15,
                        "deskew_input_c_ff": loads["deskew_input_c"] * 1e15,
                        "deskew_input_charge_c_ff": path["deskew_input_charge_c"] * 1e15,
                        "sl_copy_load_c_ff": loads["sl_copy_load_c"] * 1e15})
        return figures

    def cpu_seconds(self):
        return sum(self.simulator.cpu.values())


def print_figures(figures, prefix=""):
    for key, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        if isinstance(value, (int, np.integer)):
            print(f"{prefix}{key} = {value}")
        elif math.isfinite(value):
            print(f"{prefix}{key} = {value:.6g}")
        else:
            # a closed gap has no margin; the row reads the figure as missing, not as a number
            print(f"{prefix}{key} has no value ({value})", file=sys.stderr)
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_corner_arguments(parser)
    add_wire_arguments(parser)
    args = parser.parse_args()
    corner = setup_corner(args)
    start = resource.getrusage(resource.RUSAGE_SELF)
    try:
        characterisation = Characterisation(corner)
        parameters, figures = characterisation.run()
    except (MeasureError, OSError, KeyError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    (corner.run / "block_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print_figures(figures)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for deck, seconds in characterisation.simulator.cpu.items():
        print(f"cpu_{deck}_s = {seconds:.1f}")
    own_seconds = own.ru_utime + own.ru_stime - start.ru_utime - start.ru_stime
    print(f"cpu_s = {characterisation.cpu_seconds() + own_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
