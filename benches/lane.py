#!/usr/bin/env python3
"""Lane bench: a PRBS7 read burst through the channel into the transistor byte."""

import argparse
import json
import os
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import area  # noqa: E402
from lane_measure import (MeasureError, check_log, count_errors, crossings, energy_per_bit,  # noqa: E402
                          fifo_entries, fifo_errors, narrowest_half_period, nibble_bits, peak_to_peak, rclk_margins, read_raw, slice_edges,
                          smallest_gap, time_gap)
from model import burst, patterns as worst_patterns  # noqa: E402

UNIT_INTERVAL = 125e-12
CLK_PERIOD = 500e-12
IDLE_BEFORE = 0.8e-9
POWER_UP = 100e-12
# 2.5 ps moves a gate delay by about 2 % against 0.5 ps; the lane then takes 11 to 14 CPU minutes
TIME_STEP = 2.5e-12
STATIC_POSTAMBLE_UI = 6
IDLE_AFTER_UI = 0

# Codes of a lane run by hand; the lane bench takes the codes trained on the model
DEFAULT_CODES = {"tcode": 16, "deskew": 16, "trim": 16, "gate_cycle": 3, "gate_fine": 3, "boost": 3}
# Read gate length on the clk grid; it rises on the trained cycle from time zero
GATE_LENGTH_CYCLES = 36
# gate_delay holds the strobe copy low for the first two strobe cycles after the gate, so the
# demux sees four toggling-preamble bits before the data
BLANKED_EDGES = 4
PREAMBLE_BITS = burst.TOGGLING_PREAMBLE - BLANKED_EDGES

SUPPLIES = [("vq", "vddq"), ("vbit", "vdd_bit"), ("veq", "vdd_eq"), ("vstrobe", "vdd_strobe"),
            ("vrest", "vdd_rest"), ("vlogic", "vdd_logic")]
CELLS = ["termination", "equaliser", "comparator", "trip_bias", "strobe_receiver", "gate_delay", "deskew", "steering",
         "demux"]
LANE_SPICE = ["wire.spice", "logic_driver.spice", "bit.spice", "load_bit.spice",
              "strobe_path.spice", "lane.spice", "bench_dram.spice"]

VICTIM = "xlane.xdq1"
# The victim's equaliser, the rest of the bit, the strobe path and trip_bias each have a supply
# of their own. Zero-volt meters inside the bit and the strobe path stopped the lane's start
# (timestep too small at 34 ps).
SUPPLY_SHARES = {"equaliser": 1, "bit": 1, "strobe": 1 / 8, "trip": 1 / 8}
PROBES = {
    "held": f"v({VICTIM}.xsteer.held)",
    "out_a": f"v({VICTIM}.out_a)",
    "out_b": f"v({VICTIM}.out_b)",
    "sl_copy": f"v({VICTIM}.sl_copy)",
    "sn": f"v({VICTIM}.sn)",
    "rx": f"v({VICTIM}.rx)",
    "drive_a": f"v({VICTIM}.drive_a)",
    "gate": "v(xlane.wg1)",
    "strobe_t": "v(xlane.wt1)",
    "strobe_c": "v(xlane.wc1)",
    "q0": "v(q0)", "q1": "v(q1)", "q2": "v(q2)", "q3": "v(q3)",
    "rclk": "v(rclk)",
    "i_equaliser": "i(veq)",
    "i_bit": "i(vbit)",
    "i_strobe": "i(vstrobe)",
    "i_trip": "i(vtrip_supply)",
    "vtrip": "v(xlane.wv1)",
    "strobe_t_rx": "v(xlane.wt4)", "strobe_c_rx": "v(xlane.wc5)",
    "sl": "v(xlane.xstrobe.sl)", "sl_delayed": "v(xlane.ws_mid)", "sl_victim": "v(xlane.ws1)",
}


def corner_header(corner, limits, path):
    settings = tomllib.loads(Path(limits).read_text())
    for entry in settings["corner"]:
        if entry["name"] == corner:
            break
    else:
        raise SystemExit(f"corner {corner} is not in {limits}")
    models = Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice" / f"7nm_{entry['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {models}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return float(entry["vdd"])


def lane_patterns(data=None, coupled=None):
    """Driver controls per UI (1 pulls low) for every pin, and the victim's data bits.

    The victim sends PRBS7 unless data is given, and a neighbour its seeded bits unless coupled
    gives its own.
    """
    sent = burst.prbs7(burst.DATA_BITS) if data is None else np.asarray(data, dtype=np.int8)
    coupled = coupled or {}
    idle_before = round(IDLE_BEFORE / UNIT_INTERVAL)
    victim = burst.read_burst(sent, idle_before, STATIC_POSTAMBLE_UI, IDLE_AFTER_UI)
    controls = {"dq1": victim.ctl("dq"), "st": victim.ctl("strobe_t"), "sc": victim.ctl("strobe_c")}
    others = ("dq0", "dq2", "dq3", "dq4", "dq5", "dq6", "dq7")
    for pin, seed in zip(others, burst.NEIGHBOUR_SEEDS):
        bits = coupled[pin] if pin in coupled else burst.neighbour_data(seed, len(sent))
        neighbour = burst.read_burst(bits, idle_before, STATIC_POSTAMBLE_UI, IDLE_AFTER_UI)
        controls[pin] = neighbour.ctl("dq")
    return controls, sent


def read_directed(path):
    """Victim and coupled neighbours' data bits of the model's directed burst."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"directed burst {path}: {error}") from None
    pins = ("dq1", *worst_patterns.COUPLED)
    if not isinstance(found, dict) or any(not isinstance(found.get(pin), str) for pin in pins):
        raise MeasureError(f"directed burst {path} lacks the bits of {', '.join(pins)}")
    bits = {}
    for pin in pins:
        text = found[pin]
        if len(text) != burst.DATA_BITS or set(text) - {"0", "1"}:
            raise MeasureError(f"directed burst {path}: {pin} is not {burst.DATA_BITS} bits of 0 and 1")
        bits[pin] = np.array([int(bit) for bit in text], dtype=np.int8)
    return bits.pop("dq1"), bits


def code_bits(codes):
    """Static logic inputs of the lane deck, one per code bit; the boost code defaults to DEFAULT_CODES."""
    widths = {"deskew": ("code", 5), "gate_fine": ("fine", 3), "trim": ("trim", 5), "tcode": ("tcode", 5),
              "boost": ("boost", 2)}
    codes = {"boost": DEFAULT_CODES["boost"], **codes}
    cycle = codes["gate_cycle"]
    if isinstance(cycle, bool) or int(cycle) != cycle or not 0 <= cycle < 16:
        raise ValueError(f"gate cycle {cycle!r} is not within 0 to 15")
    bits = {}
    for key, (prefix, width) in widths.items():
        value = codes[key]
        if isinstance(value, bool) or int(value) != value or not 0 <= value < 2**width:
            raise ValueError(f"{key} code {value!r} is not a {width}-bit code")
        bits.update({f"{prefix}{bit}": (int(value) >> bit) & 1 for bit in range(width)})
    return bits


def trip_bias_point(run, header, netlist, codes):
    """Node voltages of trip_bias at the lane's tcode, from an operating point.

    The lane powers up with uic, so vtrip and the cell's own nodes start here rather than from
    zero, and the burst never sees trip_bias starting up.
    """
    lines = ["* trip_bias operating point", f".include {header}", f".include {netlist}",
             "vsupply vdd 0 {vdd}"]
    for bit in range(5):
        level = "{vdd}" if (codes["tcode"] >> bit) & 1 else "0"
        lines.append(f"vtcode{bit} tcode{bit} 0 {level}")
    lines += ["xtrip tcode0 tcode1 tcode2 tcode3 tcode4 vtrip vdd 0 trip_bias",
              ".control", "op", "print all", "quit", ".endc", ".end"]
    (run / "trip_bias_op.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "trip_bias_op.sp"], cwd=run, capture_output=True,
                            text=True, timeout=120)
    (run / "trip_bias_op.log").write_text(result.stdout + result.stderr)
    check_log(result.stdout)
    if result.returncode != 0:
        raise MeasureError(f"trip_bias operating point: ngspice exited with {result.returncode}")
    nodes = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(?:v\()?([a-z0-9_.#]+)\)?\s*=\s*([-+0-9.e]+)\s*$", line.strip().lower())
        if match and not match.group(1).endswith("#branch"):
            nodes[match.group(1)] = float(match.group(2))
    if "vtrip" not in nodes:
        raise MeasureError("trip_bias operating point gave no vtrip")
    return nodes


def write_deck(run, header, netlist, patterns, vdd, stop, stand_ins, codes, trip_nodes, spice=ROOT / "spice",
               name="lane", title="PRBS7"):
    includes = [f".include {header}", f".include {netlist}"]
    if stand_ins:
        includes.append(f".include {run / 'stand_ins.spice'}")
    includes += [f".include {Path(spice) / name}" for name in LANE_SPICE]
    includes += [f".include {ROOT / 'build/channel' / name}"
                 for name in ("channel_8db.spice", "channel_8db_coupled.spice")]

    drive = [burst.pwl_source(f"vctl_{pin}", f"ctl_{pin}", control).rstrip()
             for pin, control in patterns.items()]

    gate_rise = codes["gate_cycle"] * CLK_PERIOD
    gate_fall = gate_rise + GATE_LENGTH_CYCLES * CLK_PERIOD

    lines = [f"* Umari lane at one corner, {title} burst", *includes, "",
             "* supplies ramp up from zero before the burst",
             *[f"{name} {node} 0 pwl(0 0 {POWER_UP:.3e} {{vdd}})" for name, node in SUPPLIES],
             "* trip_bias and its code are powered from the start and begin at their operating point",
             "vtrip_supply vdd_trip 0 {vdd}", "",
             "* bench DRAM: open-drain pull-downs",
             "xd_dq0 dram_dq0 ctl_dq0 dram_driver r_on=90",
             "xd_dq1 dram_dq1 ctl_dq1 dram_driver r_on=90",
             "xd_dq2 dram_dq2 ctl_dq2 dram_driver r_on=90",
             "xd_st dram_st ctl_st dram_driver r_on=180",
             "xd_sc dram_sc ctl_sc dram_driver r_on=180"]
    for pin in ("dq3", "dq4", "dq5", "dq6", "dq7"):
        lines.append(f"xd_{pin} pad_{pin} ctl_{pin} dram_driver r_on=90")
        lines.append(f"cpad_{pin} pad_{pin} 0 200f")
    lines += [*drive, "",
              "* channels: the victim between its two neighbours, strobes alone",
              "xch_dq dram_dq0 dram_dq1 dram_dq2 pad_dq0 pad_dq1 pad_dq2 channel_8db_coupled",
              "xch_st dram_st pad_st channel_8db",
              "xch_sc dram_sc pad_sc channel_8db", "",
              "* training logic outputs",
              f"vgate gate_src 0 pwl(0 0 {gate_rise:.6e} 0 {gate_rise + 20e-12:.6e} {{vdd}} "
              f"{gate_fall:.6e} {{vdd}} {gate_fall + 20e-12:.6e} 0)",
              "xdrv_gate gate_src gate_in vdd_logic 0 logic_driver",
              "xdrv_odt 0 odt_n vdd_logic 0 logic_driver"]
    for bit, value in code_bits(codes).items():
        supply = "vdd_trip" if bit.startswith("tcode") else "vdd_logic"
        lines.append(f"v{bit} {bit}_src 0 {'{vdd}' if value else 0}")
        lines.append(f"xdrv_{bit} {bit}_src {bit} {supply} 0 logic_driver")
    lines += ["",
              "xlane pad_dq0 pad_dq1 pad_dq2 pad_dq3 pad_dq4 pad_dq5 pad_dq6 pad_dq7 pad_st pad_sc",
              "+ gate_in fine0 fine1 fine2 trim0 trim1 trim2 trim3 trim4 tcode0 tcode1 tcode2 tcode3 tcode4",
              "+ code0 code1 code2 code3 code4 boost0 boost1 q0 q1 q2 q3 rclk odt_n vddq vdd_bit vdd_eq vdd_strobe",
              "+ vdd_rest vdd_trip 0 lane",
              "cq0 q0 0 2f", "cq1 q1 0 2f", "cq2 q2 0 2f", "cq3 q3 0 2f", "crclk rclk 0 5f", "",
              "* vtrip and trip_bias start from their operating point at this code",
              *trip_initial_conditions(trip_nodes), "",
              "* The steering loop and the demux's dynamic nodes leave the operating point",
              "* without a solution, so the lane powers up from zero instead.",
              ".options method=gear rshunt=1e9 klu",
              f".save {' '.join(PROBES.values())}",
              f".tran {TIME_STEP:.2e} {stop:.6e} uic",
              ".control", "set filetype=binary", "run", f"write {name}.raw", "quit", ".endc", ".end"]
    (run / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return gate_rise, gate_fall


def trip_initial_conditions(nodes):
    route = ["wv_mid"] + [f"wv{tap}" for tap in range(10)]
    conditions = [f"v(xlane.{node})={nodes['vtrip']:.6g}" for node in route]
    inner = ("vdd", "vtrip", "0", "tcode0", "tcode1", "tcode2", "tcode3", "tcode4")
    conditions += [f"v(xlane.xstrobe.xtrip.{node.split('.', 1)[1]})={value:.6g}"
                   for node, value in sorted(nodes.items())
                   if node.startswith("xtrip.") and node.split(".", 1)[1] not in inner]
    return [f".ic {condition}" for condition in conditions]


def write_spiceinit(run):
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")


def run_transients(run, names, minutes):
    """Run the decks side by side, one ngspice each, within minutes of wall time.

    Returns each deck's CPU seconds and, for a deck whose run failed, the reason.
    """
    processes, cpu, failures = {}, {}, {}
    deadline = clock.monotonic() + minutes * 60
    try:
        for name in names:
            with open(run / f"{name}.log", "w") as log, open(run / f"{name}.err", "w") as err:
                processes[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                                   stderr=err, stdin=subprocess.DEVNULL)
        while len(cpu) < len(processes):
            # wait4 gives each child its own CPU time
            for name, process in processes.items():
                if name in cpu:
                    continue
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    process.returncode = os.waitstatus_to_exitcode(status)
                    cpu[name] = usage.ru_utime + usage.ru_stime
            if len(cpu) < len(processes):
                if clock.monotonic() > deadline:
                    raise subprocess.TimeoutExpired(f"ngspice {' '.join(names)}", minutes * 60)
                clock.sleep(1)
    finally:
        for process in processes.values():
            if process.returncode is None:
                process.kill()
                process.wait()

    for name, process in processes.items():
        try:
            check_log((run / f"{name}.log").read_text(errors="replace"))
            if process.returncode != 0:
                raise MeasureError(f"ngspice exited with {process.returncode}")
        except MeasureError as error:
            failures[name] = str(error)
    return cpu, failures


def compared_bits(time, probe, vdd, sent, after):
    """Strobe-copy edges after the gate and the bits read wrong: the data and the preamble
    nibble as the FIFO takes them at rclk, the data as the demux shows it two UI after each
    update, and the rclk rises against the nibbles that the strobe copy carries."""
    bits_after_gate = PREAMBLE_BITS + len(sent) + burst.TOGGLING_POSTAMBLE
    edges = slice_edges(time, probe["sl_copy"], probe["gate"], vdd, bits_after_gate, after=after)
    q = [probe[f"q{bit}"] for bit in range(4)]
    start = PREAMBLE_BITS
    shown = nibble_bits(time, q, edges, bits_after_gate // 4 - 1, vdd)
    demux_errors = count_errors(shown[start:start + len(sent)], sent)

    # Entry 0 holds the demux's nibble from before the gate, entry 1 the preamble's
    gate_rises = crossings(time, probe["gate"], vdd / 2, +1)
    rises, entries = fifo_entries(time, q, probe["rclk"], vdd, gate_rises[gate_rises > after][0])
    errors = fifo_errors(entries, sent)
    preamble_errors = fifo_errors(entries, np.ones(4, dtype=int), first=1)
    return edges, {"errors": errors, "preamble_errors": preamble_errors, "demux_errors": demux_errors,
                   "rclk_rises": int(rises.size), "rclk_rises_expected": bits_after_gate // 4}


def burst_gap(time, probe, edges, sent, vdd, name):
    """Time gap figures of one burst, empty when the gap cannot be measured."""
    stream = np.concatenate([np.ones(PREAMBLE_BITS, dtype=int), sent])
    try:
        return time_gap(time, probe["held"], probe["out_a"], probe["out_b"], edges, stream, vdd,
                        UNIT_INTERVAL, first=PREAMBLE_BITS)
    except MeasureError as error:
        # The bits were compared, so they stand; the gap rows then fail on their missing figure.
        print(f"time gap not measured on the {name} burst: {error}", file=sys.stderr)
        return {}


def probes(waves):
    return {name: waves[expr.lower()] for name, expr in PROBES.items()}


def figures(waves, patterns, vdd, sent, gate_time=IDLE_BEFORE / 2):
    time = waves["time"]
    probe = probes(waves)
    bits_after_gate = PREAMBLE_BITS + len(sent) + burst.TOGGLING_POSTAMBLE

    # The gate line at the victim can rise only after the logic raises it. Before that it
    # carries what the supply ramp couples in from the spine, which is printed.
    after = max(IDLE_BEFORE / 2, gate_time)
    early = time < after
    print(f"gate_before_rise_peak_mv = {probe['gate'][early].max() * 1e3:.4g}", flush=True)

    # first the half-periods, which stand even when an edge is lost
    rises = crossings(time, probe["gate"], vdd / 2, +1)
    rises = rises[rises > after]
    if rises.size != 1:
        raise MeasureError(f"the read gate rose {rises.size} times, once expected")
    window = (rises[0], time[-1])
    narrowest = narrowest_half_period(time, probe["sl_copy"], vdd, *window, bits_after_gate)
    print(f"min_half_period_ps = {narrowest * 1e12:.4g}", flush=True)
    if narrowest == 0.0:
        print("the strobe copy lost or gained an edge after the gate, or a pulse missed full swing",
              file=sys.stderr)

    edges, read = compared_bits(time, probe, vdd, sent, after)
    start = PREAMBLE_BITS
    print(f"bits = {len(sent)}", flush=True)
    for name, value in read.items():
        print(f"{name} = {value}", flush=True)
    gap = burst_gap(time, probe, edges, sent, vdd, "PRBS7")
    if "gap_ps" in gap:
        gap["lane_prbs7_gap_ps"] = gap.pop("gap_ps")

    # rclk edges that write the data, from the first data bit to the postamble's end
    setup, hold = rclk_margins(time, probe["rclk"], [probe[f"q{bit}"] for bit in range(4)], vdd,
                               edges[start], edges[-1] + 2 * UNIT_INTERVAL)
    print(f"rclk_setup_ps = {setup * 1e12:.4g}\nrclk_hold_ps = {hold * 1e12:.4g}", flush=True)

    data_start, data_stop = edges[start], edges[start + len(sent)]
    parts = {supply: energy_per_bit(time, probe[f"i_{supply}"], vdd, data_start, data_stop, len(sent), share)
             for supply, share in SUPPLY_SHARES.items()}
    energy = sum(parts.values())
    for supply, joules in parts.items():
        print(f"energy_{supply}_fj_per_bit = {joules * 1e15:.4g}", flush=True)

    # vtrip at the victim's comparators while the data passes
    ripple = peak_to_peak(time, probe["vtrip"], data_start, data_stop)
    print(f"vtrip_ripple_mv = {ripple * 1e3:.4g}", flush=True)
    return {**read, "bits": len(sent),
            "vtrip_ripple_mv": ripple * 1e3, "energy_pj_per_bit": energy * 1e12, "min_half_period_ps": narrowest * 1e12,
            "rclk_setup_ps": setup * 1e12, "rclk_hold_ps": hold * 1e12, **gap, "edges": edges, "probe": probe}


def directed_figures(waves, vdd, sent, gate_time=IDLE_BEFORE / 2):
    """Bits and time gap of the directed burst, under names of their own."""
    time = waves["time"]
    probe = probes(waves)
    after = max(IDLE_BEFORE / 2, gate_time)
    edges, read = compared_bits(time, probe, vdd, sent, after)
    print(f"directed_bits = {len(sent)}", flush=True)
    for name, value in read.items():
        print(f"directed_{name} = {value}", flush=True)
    gap = burst_gap(time, probe, edges, sent, vdd, "directed")
    return {**{f"directed_{name}": value for name, value in read.items()}, "directed_bits": len(sent),
            **{f"directed_{name}": value for name, value in gap.items()}}


def eye_plot(result, sent, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    probe, edges, time = result["probe"], result["edges"], result["time"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    start = PREAMBLE_BITS
    for index in range(start, start + len(sent)):
        span = np.nonzero((time > edges[index] - UNIT_INTERVAL) & (time < edges[index] + UNIT_INTERVAL))[0][::2]
        axis.plot((time[span] - edges[index]) * 1e12, probe["held"][span], color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axis.set_xlabel("time from the bit's strobe-copy edge (ps)")
    axis.set_ylabel("held (V)")
    axis.set_title(result["title"], fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})


def print_named(result, names):
    for name in names:
        if name not in result:
            continue
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def run_lane(run, header, netlist, vdd, codes, minutes, stand_ins=(), plot=None, title="lane",
             spice=ROOT / "spice", directed=None):
    """The transistor lane at one corner with the given codes; prints and returns its figures.

    directed holds the victim's bits and the coupled neighbours' bits of the model's directed
    burst (read_directed). It runs as a second transient beside the PRBS7 burst, and gap_ps is
    the smaller of the two bursts' gaps; without it gap_ps is left out.

    Raises MeasureError, ValueError, subprocess.TimeoutExpired or OSError when a run, a
    measure or the area fails.
    """
    run = Path(run)
    decks = {"lane": ("PRBS7", *lane_patterns())}
    if directed is not None:
        decks["directed"] = ("directed", *lane_patterns(*directed))
    for name in decks:
        for suffix in ("raw", "log"):
            (run / f"{name}.{suffix}").unlink(missing_ok=True)

    # behavioural stand-ins have no devices to count
    sizes = {}
    if not stand_ins:
        sizes, _ = area.lane_area(netlist, spice)
        for name, value in sizes.items():
            print(f"{name} = {value:.4g}", flush=True)

    write_spiceinit(run)
    trip_nodes = trip_bias_point(run, header, netlist, codes)
    for name, (label, patterns, _) in decks.items():
        # the slow corner with doubled wires needs the strobe path's last edges
        stop = len(patterns["dq1"]) * UNIT_INTERVAL + 0.8e-9
        write_deck(run, header, netlist, patterns, vdd, stop, stand_ins, codes, trip_nodes, spice, name, label)
    cpu, failures = run_transients(run, list(decks), minutes)

    # PRBS7 burst
    if "lane" in failures:
        raise MeasureError(failures["lane"])
    _, patterns, sent = decks["lane"]
    gate_time = codes["gate_cycle"] * CLK_PERIOD
    waves = read_raw(run / "lane.raw")
    result = figures(waves, patterns, vdd, sent, gate_time=gate_time)
    result["cpu_prbs7_s"] = cpu["lane"]
    result.update(sizes)
    print_named(result, ("lane_prbs7_gap_ps", "latest_change_ps", "earliest_departure_ps", "tg_delay_ps",
                           "energy_pj_per_bit", "cpu_prbs7_s"))
    if plot:
        result["time"] = waves["time"]
        result["title"] = (f"held, {title}, {result['bits']} PRBS7 bits, "
                           f"{result['errors']} errors "
                           f"({'with stand-ins' if stand_ins else 'transistor lane'})")
        eye_plot(result, sent, plot)

    # directed burst
    result["cpu_s"] = sum(cpu.values())
    if directed is None:
        print("no directed burst was run, so the lane has no gap_ps", file=sys.stderr)
        print_named(result, ("cpu_s",))
        return result
    if "directed" in failures:
        raise MeasureError(f"directed burst: {failures['directed']}")
    waves = read_raw(run / "directed.raw")
    result.update(directed_figures(waves, vdd, decks["directed"][2], gate_time=gate_time))
    result["cpu_directed_s"] = cpu["directed"]
    print_named(result, ("directed_gap_ps", "directed_latest_change_ps", "directed_earliest_departure_ps",
                           "directed_tg_delay_ps", "cpu_directed_s"))

    try:
        worst, result["gap_ps"] = smallest_gap({"PRBS7": result.get("lane_prbs7_gap_ps"),
                                                "directed": result.get("directed_gap_ps")})
        print(f"the lane's gap is the {worst} burst's", file=sys.stderr)
    except MeasureError as error:
        print(f"the lane has no gap_ps: {error}", file=sys.stderr)
    print_named(result, ("gap_ps", "cpu_s"))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stand-ins", default="", help="comma list of cells run behaviourally")
    parser.add_argument("--plot", help="write the eye at held to this PNG")
    parser.add_argument("--minutes", type=float, default=20)
    parser.add_argument("--directed", help="directed_burst.json of a model run at these codes")
    for key, value in DEFAULT_CODES.items():
        parser.add_argument(f"--{key.replace('_', '-')}", type=int, default=value)
    args = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/lane" / args.corner)
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header = run / "header.spice"
        vdd = corner_header(args.corner, ROOT / "signoff/umari.limits.toml", header)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    stand_ins = [cell for cell in args.stand_ins.split(",") if cell]
    if not netlist:
        netlist = run / "cells.spice"
        text = []
        for cell in CELLS:
            if cell in stand_ins:
                continue
            source = ROOT / "build/netlist" / f"{cell}.spice"
            if not source.exists():
                raise SystemExit(f"{source} is missing: run make")
            text.append(source.read_text())
        Path(netlist).write_text("\n".join(text))
    if stand_ins:
        (run / "stand_ins.spice").write_text((ROOT / "spice/behavioural/stand_ins.spice").read_text())
        print(f"note = behavioural stand-ins for {', '.join(stand_ins)}; not a transistor lane")

    codes = {key: getattr(args, key) for key in DEFAULT_CODES}
    try:
        directed = read_directed(args.directed) if args.directed else None
        run_lane(run, header, netlist, vdd, codes, args.minutes, stand_ins, args.plot, args.corner,
                 directed=directed)
    except (MeasureError, ValueError, subprocess.TimeoutExpired, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
