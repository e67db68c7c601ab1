#!/usr/bin/env python3
"""Deskew bench: delay steps over the codes and the strobe copy's first half-periods."""

import argparse
import concurrent.futures
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from characterise import (BIT_TAPS, CODES, STROBE_PULL_DOWN, TRIP_CODE_MIDDLE, VICTIM_TAP,  # noqa: E402
                          Simulator, add_corner_arguments, byte_routes, cell_ports, check_settled, code_nodes,
                          control, corner_overrides, head, instance, load_figures, loads_deck, paired_delays,
                          print_figures, pwl, setup_corner, split_rise_fall, termination_deck,
                          termination_figures, transient, trip_bias_deck, trip_bias_level)
from lane import BLANKED_EDGES  # noqa: E402
from lane_measure import MeasureError, crossings, read_raw  # noqa: E402
from model import burst  # noqa: E402

UNIT_INTERVAL = burst.UI
CELLS = ("termination", "comparator", "trip_bias", "strobe_receiver", "gate_delay", "deskew", "steering",
         "demux")
WIRE = "{0.15f*wire_scale*cap_scale}"
FULL_SWING = (0.1, 0.9)
PARALLEL = 2

# Steady strobe: the demux leaves reset before the first edge, edges 8 and 9 are measured and
# must repeat edges 6 and 7. The tail covers code 31 at ss with doubled wires. With junction
# capacitance the slow codes' sl_copy comes down from the power-up only after about 400 ps at ss
# with doubled wires, so the strobe starts at 500 ps.
GATE_RISE = 100e-12
STEP_START = 500e-12
SETTLING_EDGES = (6, 7)
STEADY_EDGES = (8, 9)
STEP_TAIL = 400e-12
SETTLED_SPREAD = 0.3e-12

# Burst for the first half-periods. Under uic the strobe channels charge from zero and come within
# 1.4 mV of vddq only after about 3 ns at ss, so the burst waits that long; a shorter idle adds a
# power-up wander that a parked bus never has.
IDLE_UI = 24
DATA_UI = 8
STATIC_POSTAMBLE_UI = 8
# The gate must reach gate_delay's output after the static preamble has reached sl and before
# the first rising edge of sl, or the blanking counts a cycle too many; 6 UI sits mid-window.
GATE_IN_UI = 6
PATH_CODES = (0, 31)
PATH_TAIL = 0.5e-9
STAGES = ("rx", "sl", "sl_delayed", "deskew_in", "sl_copy")
# gate_delay holds sl_delayed low for the first two strobe cycles after the gate
BLANKED_STAGES = ("sl_delayed", "deskew_in", "sl_copy")
STAGE_NODES = {"sl": "v(sl)", "sl_delayed": "v(ws_mid)", "deskew_in": f"v(ws{VICTIM_TAP})",
               "sl_copy": "v(sl_copy)"}

# Spine check: one 60 ps pulse of each sign into gate_delay, with the gate low so that sl passes.
# Each pulse is 300 ps clear of the next edge, more than the spine's delay, so it is read alone.
SPINE_PULSE = 60e-12
SPINE_START = 300e-12
SPINE_CLEAR = 300e-12
SPINE_EDGE = 15e-12


# Decks

def solver(stop):
    # a 5 ps step limit gave up during the power-up ramp at tt; KLU took three quarters of the
    # time of the default solver on the step deck
    return transient(stop, "2p", True) + [".options klu"]


def victim_lines(ports, code, sl_delayed, gate, suffix=""):
    """The victim bit's deskew at a code into its own steering and demux, as in the lane."""
    copy, copyb, sn = f"sl_copy{suffix}", f"slb_copy{suffix}", f"sn{suffix}"
    outputs = [f"q{bit}_{suffix}" if suffix else f"q{bit}" for bit in range(4)]
    lines = [instance(f"xdeskew{suffix}", "deskew", ports, sl_delayed=sl_delayed, **code_nodes("code", code),
                      sl_copy=copy, slb_copy=copyb, vdd="vdd", vss="0"),
             instance(f"xsteer{suffix}", "steering", ports, out_a="vdd", out_b="vdd", sl_copy=copy, sn=sn,
                      vdd="vdd", vss="0"),
             instance(f"xdemux{suffix}", "demux", ports, sn=sn, sl_copy=copy, slb_copy=copyb, gate=gate,
                      **{f"q{bit}": node for bit, node in enumerate(outputs)}, vdd="vdd", vss="0")]
    lines += [f"cw_{node} {node} 0 {WIRE}" for node in (copy, copyb, sn)]
    lines += [f"c{node} {node} 0 {{2f*cap_scale}}" for node in outputs]
    return lines


def step_deck(corner, ports, name):
    """Every code on its own driver and loads, all on one steady 4 GHz strobe."""
    edge = burst.EDGE
    lines = head(corner, "Deskew delay at every code on a steady 4 GHz strobe", [ROOT / "spice/logic_driver.spice"],
                 power_up=True)
    lines += [f"vstrobe strobe_src 0 pulse(0 {{vdd}} {STEP_START:.4e} {edge:.4e} {edge:.4e} "
              f"{UNIT_INTERVAL - edge:.4e} {2 * UNIT_INTERVAL:.4e})",
              f"vgate gate_src 0 pwl(0 0 {GATE_RISE:.4e} 0 {GATE_RISE + edge:.4e} {{vdd}})",
              "xdrv_gate gate_src gate vdd 0 logic_driver", f"cw_gate gate 0 {WIRE}"]
    for code in range(CODES):
        lines += [f"xdrv{code} strobe_src in{code} vdd 0 logic_driver", f"cw_in{code} in{code} 0 {WIRE}"]
        lines += victim_lines(ports, code, f"in{code}", "gate", str(code))
    stop = STEP_START + max(STEADY_EDGES) * UNIT_INTERVAL + STEP_TAIL
    lines += solver(stop)
    save = [f"v(in{code})" for code in range(CODES)] + [f"v(sl_copy{code})" for code in range(CODES)]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def spine_pulse_times():
    """Start of the high pulse, start of the low pulse and the end of the run."""
    high = SPINE_START
    low = high + SPINE_PULSE + SPINE_CLEAR + SPINE_CLEAR
    return high, low, low + SPINE_PULSE + SPINE_CLEAR + SPINE_CLEAR


def spine_deck(corner, ports, loads, name):
    """gate_delay driving both spines through their repeaters to every deskew input."""
    high, low, stop = spine_pulse_times()
    edges = [high, high + SPINE_PULSE, high + SPINE_PULSE + SPINE_CLEAR, low, low + SPINE_PULSE,
             low + SPINE_PULSE + SPINE_CLEAR]
    points, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        points += [(edge, level * corner.vdd), (edge + SPINE_EDGE, (1 - level) * corner.vdd)]
        level = 1 - level
    inverse = [(time, corner.vdd - value) for time, value in points]
    lines = head(corner, "Spine repeaters on a 60 ps pulse of each sign", power_up=True)
    lines += [pwl("vsl", "sl", points), pwl("vslb", "slb", inverse),
              instance("xdelay", "gate_delay", ports, sl="sl", slb="slb", gate_in="0", **code_nodes("fine", 0, 3),
                       sl_delayed="ws_mid", slb_delayed="wsb_mid", gate="wg_mid", rclk="rclk", vdd="vdd", vss="0"),
              "crclk rclk 0 5f"]
    lines += byte_routes({"gate": "wg", "sl": "ws", "slb": "wsb"})
    lines += [f"cdeskew{tap} ws{tap} 0 {loads['deskew_input_c']:.6g}" for tap in BIT_TAPS]
    lines += [f"cgate{tap} wg{tap} 0 {2 * loads['gate_pin_c'] + loads['demux_gate_c']:.6g}" for tap in BIT_TAPS]
    lines += solver(stop)
    save = [f"v({route}{tap})" for route in ("ws", "wsb") for tap in BIT_TAPS] + ["v(ws_mid)", "v(wsb_mid)"]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def path_burst():
    """The burst's strobe controls, the first toggling instant and the transitions sent."""
    pattern = burst.read_burst(np.ones(DATA_UI, dtype=np.int8), IDLE_UI, STATIC_POSTAMBLE_UI, 0)
    first, last = pattern.fields["static_preamble"][0], pattern.fields["static_postamble"][1]
    sent = int(np.count_nonzero(np.diff(pattern.strobe_t[first:last])))
    start = pattern.fields["toggling_preamble"][0] * UNIT_INTERVAL
    return pattern, start, sent


def strobe_source_lines(ports, read, rx_t, rx_c):
    """Bench DRAM driving the burst's strobes through their channels into the terminations."""
    return [burst.pwl_source("vctl_st", "ctl_st", read.ctl("strobe_t")).rstrip(),
            burst.pwl_source("vctl_sc", "ctl_sc", read.ctl("strobe_c")).rstrip(),
            f"xd_st dram_st ctl_st dram_driver r_on={STROBE_PULL_DOWN:g}",
            f"xd_sc dram_sc ctl_sc dram_driver r_on={STROBE_PULL_DOWN:g}",
            "xch_st dram_st pad_st channel_8db", "xch_sc dram_sc pad_sc channel_8db",
            "xdrv_odt 0 odt_n vdd 0 logic_driver",
            instance("xterm_t", "termination", ports, pad="pad_st", rx=rx_t, odt_n="odt_n", vddq="vdd", vss="0"),
            instance("xterm_c", "termination", ports, pad="pad_sc", rx=rx_c, odt_n="odt_n", vddq="vdd", vss="0")]


def strobe_path_lines(ports, strobe_t, strobe_c, gate_rise, strobe_routes=False):
    """Strobe receiver at trim 16, gate_delay at fine 0 and the byte routes.

    The strobe routes are in the bundle only when strobe_routes is set; they then start from the
    pad taps wt4 and wc5.
    """
    lines = [instance("xrx", "strobe_receiver", ports, strobe_t=strobe_t, strobe_c=strobe_c,
                      **code_nodes("trim", 16), sl="sl", slb="slb", vdd="vdd", vss="0"),
             f"vgate gate_src 0 pwl(0 0 {gate_rise:.6e} 0 {gate_rise + burst.EDGE:.6e} {{vdd}})",
             "xdrv_gate gate_src gate_in vdd 0 logic_driver",
             instance("xdelay", "gate_delay", ports, sl="sl", slb="slb", gate_in="gate_in", **code_nodes("fine", 0, 3),
                      sl_delayed="ws_mid", slb_delayed="wsb_mid", gate="wg_mid", rclk="rclk", vdd="vdd", vss="0"),
             "crclk rclk 0 5f"]
    lines += [f"cw_{node} {node} 0 {WIRE}" for node in ("sl", "slb", "gate_in", "odt_n")]

    # byte routes: sl_delayed to the deskew inputs, its dummy, and the read gate
    routes = {"gate": "wg", "sl": "ws", "slb": "wsb"}
    if strobe_routes:
        routes.update(strobe_t="wt", strobe_c="wc")
    return lines + byte_routes(routes)


def path_deck(corner, ports, loads, code, name):
    """Bench DRAM, strobe channels, terminations and the whole strobe path into the victim bit."""
    pattern, _, _ = path_burst()
    channel = ROOT / "build/channel/channel_8db.spice"
    if not channel.exists():
        raise MeasureError(f"{channel} is missing: run make channels")
    lines = head(corner, f"Strobe path at deskew code {code} on the read burst's strobe",
                 [ROOT / "spice/bench_dram.spice", channel, ROOT / "spice/logic_driver.spice"], power_up=True)
    gate_rise = (pattern.fields["static_preamble"][0] + GATE_IN_UI) * UNIT_INTERVAL
    lines += strobe_source_lines(ports, pattern, "wt4", "wc5")

    # every comparator's strobe pin on the strobe routes
    for route in ("wt", "wc"):
        for tap in BIT_TAPS:
            lines += [f"rpin_{route}{tap} {route}{tap} pin_{route}{tap} {loads['strobe_pin_r']:.6g}",
                      f"cpin_{route}{tap} pin_{route}{tap} 0 {loads['strobe_pin_c']:.6g}"]

    lines += strobe_path_lines(ports, "wt4", "wc5", gate_rise, strobe_routes=True)
    for tap in BIT_TAPS:
        gate_load = 2 * loads["gate_pin_c"] + (0 if tap == VICTIM_TAP else loads["demux_gate_c"])
        lines.append(f"cgate{tap} wg{tap} 0 {gate_load:.6g}")
        if tap != VICTIM_TAP:
            lines.append(f"cdeskew{tap} ws{tap} 0 {loads['deskew_input_c']:.6g}")

    lines += victim_lines(ports, code, f"ws{VICTIM_TAP}", f"wg{VICTIM_TAP}")
    stop = len(pattern) * UNIT_INTERVAL + PATH_TAIL
    lines += solver(stop)
    save = ["v(wt4)", "v(wc5)", *STAGE_NODES.values()]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


# Measurements

def steady_delays(time, source, target, vdd, start, indices=STEADY_EDGES, earlier=SETTLING_EDGES,
                  spread=SETTLED_SPREAD):
    """Rise and fall delays (s) from source to target at vdd/2 on the edges given, counted from start.

    Both nodes must sit low at start, so edge 0 rises. Each measured edge must repeat the delay of
    the earlier edge of its direction within spread, which also catches an edge lost or added.
    """
    check_settled(time, source, start, vdd, "the deskew input", rail=0.0)
    check_settled(time, target, start, vdd, "sl_copy", rail=0.0)
    inputs = crossings(time, source, vdd / 2)
    outputs = crossings(time, target, vdd / 2)
    inputs, outputs = inputs[inputs > start], outputs[outputs > start]
    delays = paired_delays(inputs, outputs, indices)
    before = paired_delays(inputs, outputs, earlier)
    for index, delay in zip(indices, delays):
        reference = [value for other, value in zip(earlier, before) if other % 2 == index % 2]
        if not reference:
            raise MeasureError(f"no earlier edge in the direction of edge {index}")
        if abs(delay - reference[-1]) > spread:
            raise MeasureError(f"edge {index} is {abs(delay - reference[-1]) * 1e12:.2f} ps off its earlier edge: "
                               f"not settled, or an edge was lost")
    return split_rise_fall(delays, indices, True)


def code_steps(rises, falls):
    """Least and largest step between adjacent codes and the range, with the edge and code that set them.

    A step is named by its upper code. The range is the smaller of the rising and falling ones.
    """
    delays = {"rise": np.asarray(rises, dtype=float), "fall": np.asarray(falls, dtype=float)}
    if delays["rise"].shape != delays["fall"].shape or delays["rise"].ndim != 1 or delays["rise"].size < 2:
        raise MeasureError("rising and falling delays need one value per code, two codes at least")
    if not all(np.all(np.isfinite(values)) for values in delays.values()):
        raise MeasureError("a delay is not finite")
    steps = {edge: np.diff(values) for edge, values in delays.items()}
    least = min(((float(values.min()), edge, int(values.argmin()) + 1) for edge, values in steps.items()),
                key=lambda item: item[0])
    largest = max(((float(values.max()), edge, int(values.argmax()) + 1) for edge, values in steps.items()),
                  key=lambda item: item[0])
    spans = {edge: float(values[-1] - values[0]) for edge, values in delays.items()}
    range_edge = min(spans, key=spans.get)
    return {"step_min": least[0], "step_min_edge": least[1], "step_min_code": least[2],
            "step_max": largest[0], "step_max_edge": largest[1], "step_max_code": largest[2],
            "range": spans[range_edge], "range_edge": range_edge,
            "step_min_rise": float(steps["rise"].min()), "step_min_fall": float(steps["fall"].min()),
            "step_max_rise": float(steps["rise"].max()), "step_max_fall": float(steps["fall"].max()),
            "range_rise": spans["rise"], "range_fall": spans["fall"]}


def half_periods(time, wave, start, expected, level, swing=None):
    """Half-periods (s) between successive crossings of level after start, and the edges in error.

    The wave must sit below level at start and at the end. Every edge missing or added counts,
    and with swing = (low, high) so does every half-period that does not reach high or low.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 3 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise MeasureError("the waveform is missing, short or not finite")
    if not time[0] < start < time[-1]:
        raise MeasureError("the first toggling instant lies outside the run")
    if expected < 2 or expected % 2:
        raise MeasureError(f"{expected} edges expected; an even count of two or more is needed")
    if swing and np.interp(start, time, wave) > swing[0]:
        raise MeasureError(f"the wave sits at {np.interp(start, time, wave):.3f} V at the first toggling instant")
    if np.interp(start, time, wave) >= level or wave[-1] >= level:
        raise MeasureError("the wave is not below its crossing level before the burst or after it")
    edges = crossings(time, wave, level)
    edges = edges[edges > start]
    widths = np.diff(edges)
    lost = abs(expected - edges.size)
    if swing:
        for index in range(widths.size):
            span = (time > edges[index]) & (time < edges[index + 1])
            inside = wave[span]
            if inside.size == 0:
                lost += 1
            elif index % 2 == 0 and inside.max() < swing[1]:
                lost += 1
            elif index % 2 == 1 and inside.min() > swing[0]:
                lost += 1
    return widths, lost


def narrowest(results):
    """The narrowest half-period over several runs of one stage, 0 when any run lost an edge."""
    if not results:
        raise MeasureError("no half-periods to compare")
    least = None
    for widths, lost in results:
        if lost:
            return 0.0
        if len(widths) == 0:
            raise MeasureError("a run gave no half-period")
        value = float(np.min(widths))
        least = value if least is None else min(least, value)
    return least


def stage_half_periods(waves, vdd, start, sent):
    """Half-periods at every stage of one path run; the stages after gate_delay miss the blanked edges."""
    time = waves["time"]
    found = {"rx": half_periods(time, waves["v(wt4)"] - waves["v(wc5)"], start, sent, 0.0)}
    swing = (FULL_SWING[0] * vdd, FULL_SWING[1] * vdd)
    for stage, node in STAGE_NODES.items():
        expected = sent - BLANKED_EDGES if stage in BLANKED_STAGES else sent
        try:
            found[stage] = half_periods(time, waves[node], start, expected, vdd / 2, swing)
        except MeasureError as error:
            raise MeasureError(f"{stage}: {error}") from None
    return found


def spine_swing(waves, vdd):
    """Peak of the high pulse and trough of the low pulse at every spine tap, in % of vdd.

    The worst tap sets spine_high_min_pct and spine_low_max_pct; full swing is 90 and 10.
    """
    time = waves["time"]
    high, low, _ = spine_pulse_times()
    windows = {"high": (high, high + SPINE_PULSE + SPINE_CLEAR), "low": (low, low + SPINE_PULSE + SPINE_CLEAR)}
    spans = {}
    for sign, (start, stop) in windows.items():
        spans[sign] = (time >= start) & (time <= stop)
        if np.count_nonzero(spans[sign]) < 3:
            raise MeasureError(f"too few points in the {sign} pulse window of the spine run")
    peaks, troughs = {}, {}
    for route in ("ws", "wsb"):
        for tap in BIT_TAPS:
            wave = waves[f"v({route}{tap})"]
            first, second = (spans["high"], spans["low"]) if route == "ws" else (spans["low"], spans["high"])
            peaks[f"{route}{tap}"] = 100 * float(wave[first].max()) / vdd
            troughs[f"{route}{tap}"] = 100 * float(wave[second].min()) / vdd
    worst_high = min(peaks, key=peaks.get)
    worst_low = max(troughs, key=troughs.get)
    figures = {"spine_high_min_pct": peaks[worst_high], "spine_low_max_pct": troughs[worst_low]}
    notes = [f"spine: lowest pulse peak at {worst_high}, highest pulse trough at {worst_low}"]
    return figures, notes


# Orchestration

class DeskewBench:
    def __init__(self, corner):
        self.corner = corner
        self.simulator = Simulator(corner.run)
        self.ports = cell_ports(Path(corner.netlist).read_text())
        missing = [cell for cell in CELLS if cell not in self.ports]
        if missing:
            raise MeasureError(f"the netlist has no cell {', '.join(missing)}")

    def loads(self):
        corner, sim = self.corner, self.simulator
        text, prints = termination_deck(corner)
        _, levels = termination_figures(sim.run("termination", text, prints).values, corner.vdd)
        sim.run("trip_bias", trip_bias_deck(corner, self.ports, "trip_bias"))
        vtrip = trip_bias_level(read_raw(sim.folder / f"trip_bias_{TRIP_CODE_MIDDLE}.raw"))
        text, prints = loads_deck(corner, self.ports, levels, vtrip)
        loads, _ = load_figures(sim.run("loads", text, prints).values)
        return loads

    def steps(self):
        name = "steps"
        waves = self.simulator.run(name, step_deck(self.corner, self.ports, name), raw=True).waves
        rises, falls = [], []
        for code in range(CODES):
            try:
                rise, fall = steady_delays(waves["time"], waves[f"v(in{code})"], waves[f"v(sl_copy{code})"],
                                           self.corner.vdd, STEP_START - UNIT_INTERVAL / 2)
            except MeasureError as error:
                raise MeasureError(f"code {code}: {error}") from None
            rises.append(rise)
            falls.append(fall)
        return rises, falls

    def path(self, loads, code):
        name = f"path_code{code}"
        waves = self.simulator.run(name, path_deck(self.corner, self.ports, loads, code, name), raw=True).waves
        _, start, sent = path_burst()
        return stage_half_periods(waves, self.corner.vdd, start, sent)

    def spine(self, loads):
        name = "spine"
        waves = self.simulator.run(name, spine_deck(self.corner, self.ports, loads, name), raw=True).waves
        return spine_swing(waves, self.corner.vdd)

    def run(self):
        loads = self.loads()
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            step_job = pool.submit(self.steps)
            path_jobs = {code: pool.submit(self.path, loads, code) for code in PATH_CODES}
            spine_job = pool.submit(self.spine, loads)
            rises, falls = step_job.result()
            paths = {code: job.result() for code, job in path_jobs.items()}
            spine = spine_job.result()
        return rises, falls, paths, spine


def step_figures(rises, falls):
    found = code_steps(np.array(rises) * 1e12, np.array(falls) * 1e12)
    figures = {"step_min_ps": found["step_min"], "step_max_ps": found["step_max"], "range_ps": found["range"]}
    for key in ("step_min_rise", "step_min_fall", "step_max_rise", "step_max_fall", "range_rise", "range_fall"):
        figures[f"{key}_ps"] = found[key]
    figures["step_min_code"] = found["step_min_code"]
    figures["step_max_code"] = found["step_max_code"]
    for code in range(CODES):
        figures[f"delay_code{code}_rise_ps"] = rises[code] * 1e12
        figures[f"delay_code{code}_fall_ps"] = falls[code] * 1e12
    words = {"rise": "rising", "fall": "falling"}
    notes = [f"least step set by the {words[found['step_min_edge']]} edge, code {found['step_min_code'] - 1} to "
             f"{found['step_min_code']}",
             f"largest step set by the {words[found['step_max_edge']]} edge, code {found['step_max_code'] - 1} to "
             f"{found['step_max_code']}",
             f"range set by the {words[found['range_edge']]} edge"]
    return figures, notes


def path_figures(paths, sent):
    """Narrowest half-periods stage by stage; the strobe copy's per code, the others over both runs."""
    figures, notes = {"edges_sent": sent}, []
    for stage in STAGES:
        if stage == "sl_copy":
            continue
        figures[f"half_period_{stage}_ps"] = narrowest([paths[code][stage] for code in paths]) * 1e12
    for code in paths:
        widths, lost = paths[code]["sl_copy"]
        figures[f"half_period_sl_copy_code{code}_ps"] = narrowest([(widths, lost)]) * 1e12
        figures[f"first_half_period_sl_copy_code{code}_ps"] = float(widths[0]) * 1e12 if len(widths) else 0.0
        if lost:
            notes.append(f"sl_copy at code {code}: {lost} edges lost, added or short of full swing")
    for code in paths:
        for stage in STAGES:
            if stage != "sl_copy" and paths[code][stage][1]:
                notes.append(f"{stage} in the code {code} run: {paths[code][stage][1]} edges lost, added or "
                             f"short of full swing")
    figures["min_half_period_ps"] = narrowest([paths[code]["sl_copy"] for code in paths]) * 1e12
    if figures["min_half_period_ps"] == 0:
        notes.append("min_half_period_ps is printed as 0 because an edge was lost or added")
    return figures, notes


def default_run(args):
    overrides = corner_overrides(args)
    tag = "".join(f"_{key}{value:g}" for key, value in sorted(overrides.items()))
    return str(ROOT / "build/deskew" / f"{args.corner}{tag}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_corner_arguments(parser)
    args = parser.parse_args()
    if args.run is None:
        args.run = default_run(args)
    corner = setup_corner(args)
    start = resource.getrusage(resource.RUSAGE_SELF)
    try:
        bench = DeskewBench(corner)
        rises, falls, paths, spine = bench.run()
        figures, notes = step_figures(rises, falls)
        more, path_notes = path_figures(paths, path_burst()[2])
        figures.update(spine[0])
        path_notes += spine[1]
    except (MeasureError, OSError, KeyError) as error:
        print(f"deskew bench failed: {error}", file=sys.stderr)
        return 1
    figures.update(more)
    print_figures(figures)
    for note in notes + path_notes:
        print(note, file=sys.stderr)
    for deck, seconds in bench.simulator.cpu.items():
        print(f"cpu_{deck}_s = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    own_seconds = own.ru_utime + own.ru_stime - start.ru_utime - start.ru_stime
    print(f"cpu_s = {sum(bench.simulator.cpu.values()) + own_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
