#!/usr/bin/env python3
"""rclk bench: the FIFO write clock against the demux outputs at deskew codes 0, 16 and 31."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from characterise import (BIT_TAPS, VICTIM_TAP, Simulator, add_corner_arguments,  # noqa: E402
                          cell_ports, code_nodes, control, head, instance, pwl, setup_corner, transient)
from deskew import strobe_path_lines, strobe_source_lines  # noqa: E402
from lane_measure import MeasureError, crossings, rclk_margins  # noqa: E402
from model import burst  # noqa: E402

UNIT_INTERVAL = burst.UI
CODES = (0, 16, 31)
LOAD_CODE = 16
WIRE = "{0.15f*wire_scale*cap_scale}"

# Every q bit changes at every nibble, so every rclk edge has a change close on both sides.
DATA = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 2)
IDLE_UI = 4
STATIC_POSTAMBLE_UI = 8
# The read gate leaves the logic this long after the static preamble starts at the pads, so with
# fine code 0 it reaches gate_delay inside the static preamble at every corner.
GATE_AFTER_PREAMBLE = 600e-12
# gate_delay holds the strobe copy low for the first two strobe cycles after the gate
BLANKED_EDGES = 4
# sn leads its strobe-copy edge at the driver's input, as the steering's change crossing leads the slice
SN_LEAD = 25e-12
# the strobe copy may move this far between the two runs, or sn is misplaced and the bench fails
SN_SHIFT_LIMIT = 5e-12
TAIL = 0.6e-9
# demux and steering inputs on each deskew output, as in load_bit
COPY_LOAD = "{6f*cap_scale}"
# two comparator NAND inputs and a demux reset on each gate tap, as the loads deck measures them at ss
GATE_TAP_LOAD = "{0.4f*cap_scale}"


def pattern():
    return burst.read_burst(DATA, IDLE_UI, STATIC_POSTAMBLE_UI, 0)


def passed_edges():
    """Strobe-copy edges after the gate: toggling preamble less the blanked ones, data, postamble."""
    return burst.TOGGLING_PREAMBLE - BLANKED_EDGES + len(DATA) + burst.TOGGLING_POSTAMBLE


def sn_points(edges, vdd):
    """sn driver input for one code: the preamble's ones, the data, then the postamble's ones."""
    stream = np.concatenate([np.ones(burst.TOGGLING_PREAMBLE - BLANKED_EDGES), DATA,
                             np.ones(burst.TOGGLING_POSTAMBLE)])
    if len(edges) != len(stream):
        raise MeasureError(f"{len(edges)} strobe-copy edges for {len(stream)} bits")
    points, level = [(0.0, vdd)], vdd
    for edge, bit in zip(edges, stream):
        target = vdd * bit
        if target != level:
            start = edge - SN_LEAD
            points += [(start, level), (start + burst.EDGE, target)]
            level = target
    return points


def rclk_deck(corner, ports, name, sn=None):
    """Strobe pair from the bench DRAM to three victim chains at codes 0, 16 and 31.

    Without sn the drivers hold sn high; that run gives each chain's strobe-copy edges. The
    comparators' strobe pins are left off rx, because against the 50 ohm terminations they change
    the strobe's edges little, and rclk and q are both timed from sl onwards.
    """
    channel = ROOT / "build/channel/channel_8db.spice"
    if not channel.exists():
        raise MeasureError(f"{channel} is missing: run make channels")
    read = pattern()
    gate_rise = read.fields["static_preamble"][0] * UNIT_INTERVAL + GATE_AFTER_PREAMBLE
    lines = head(corner, "rclk against the demux outputs at three deskew codes",
                 [ROOT / "spice/bench_dram.spice", channel, ROOT / "spice/logic_driver.spice"], power_up=True)
    lines += strobe_source_lines(ports, read, "rx_t", "rx_c")
    lines += strobe_path_lines(ports, "rx_t", "rx_c", gate_rise)

    # the other bits' deskew cells and gate inputs
    for tap in BIT_TAPS:
        lines.append(f"cgate{tap} wg{tap} 0 {GATE_TAP_LOAD}")
        if tap != VICTIM_TAP:
            lines += [instance(f"xload{tap}", "deskew", ports, sl_delayed=f"ws{tap}", **code_nodes("code", LOAD_CODE),
                               sl_copy=f"copy{tap}", slb_copy=f"copyb{tap}", vdd="vdd", vss="0"),
                      f"ccopy{tap} copy{tap} 0 {COPY_LOAD}", f"ccopyb{tap} copyb{tap} 0 {COPY_LOAD}"]

    # the victim's chain at each code shares its tap
    for code in CODES:
        copy, copyb, sn_node = f"sl_copy{code}", f"slb_copy{code}", f"sn{code}"
        lines += [instance(f"xdeskew{code}", "deskew", ports, sl_delayed=f"ws{VICTIM_TAP}", **code_nodes("code", code),
                           sl_copy=copy, slb_copy=copyb, vdd="vdd", vss="0"),
                  instance(f"xsteer{code}", "steering", ports, out_a="vdd", out_b="vdd", sl_copy=copy,
                           sn=f"steer{code}", vdd="vdd", vss="0"),
                  instance(f"xdemux{code}", "demux", ports, sn=sn_node, sl_copy=copy, slb_copy=copyb,
                           gate=f"wg{VICTIM_TAP}", **{f"q{bit}": f"q{bit}_{code}" for bit in range(4)},
                           vdd="vdd", vss="0"),
                  f"xdrv_sn{code} sn_src{code} {sn_node} vdd 0 logic_driver"]
        lines.append(pwl(f"vsn{code}", f"sn_src{code}", sn[code]) if sn else f"vsn{code} sn_src{code} 0 {{vdd}}")
        lines += [f"cw_{node} {node} 0 {WIRE}" for node in (copy, copyb, sn_node, f"steer{code}")]
        lines += [f"cq{bit}_{code} q{bit}_{code} 0 2f" for bit in range(4)]

    stop = len(read) * UNIT_INTERVAL + TAIL
    lines += transient(stop, "2.5p", True) + [".options klu"]
    save = ["v(rclk)", "v(wg_mid)", *[f"v(sl_copy{code})" for code in CODES],
            *[f"v(q{bit}_{code})" for code in CODES for bit in range(4)]]
    return "\n".join(lines + control(["run"], save=save, name=name)) + "\n"


def copy_edges(waves, vdd, code):
    """The strobe-copy edges that follow the gate's rise at gate_delay."""
    time = waves["time"]
    rises = crossings(time, waves["v(wg_mid)"], vdd / 2, +1)
    rises = rises[rises > 2 * UNIT_INTERVAL]
    if rises.size != 1:
        raise MeasureError(f"the read gate rose {rises.size} times")
    edges = crossings(time, waves[f"v(sl_copy{code})"], vdd / 2)
    edges = edges[edges > rises[0]]
    if edges.size != passed_edges():
        raise MeasureError(f"code {code}: {edges.size} strobe-copy edges after the gate, {passed_edges()} expected")
    if waves[f"v(sl_copy{code})"][np.searchsorted(time, edges[0]) + 1] < vdd / 2:
        raise MeasureError(f"code {code}: the first strobe-copy edge after the gate is not rising")
    return edges


def margins(waves, vdd, code, edges):
    """Worst rclk setup and hold (s) over the rclk edges that write the data."""
    first = burst.TOGGLING_PREAMBLE - BLANKED_EDGES
    start, stop = edges[first], edges[-1] + 2 * UNIT_INTERVAL
    q = [waves[f"v(q{bit}_{code})"] for bit in range(4)]
    return rclk_margins(waves["time"], waves["v(rclk)"], q, vdd, start, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_corner_arguments(parser)
    args = parser.parse_args()
    corner = setup_corner(args)
    try:
        simulator = Simulator(corner.run / "rclk")
        ports = cell_ports(Path(corner.netlist).read_text())
        first = simulator.run("rclk_edges", rclk_deck(corner, ports, "rclk_edges"), raw=True)
        edges = {code: copy_edges(first.waves, corner.vdd, code) for code in CODES}
        sn = {code: sn_points(edges[code], corner.vdd) for code in CODES}
        second = simulator.run("rclk", rclk_deck(corner, ports, "rclk", sn), raw=True)
        figures = {}
        for code in CODES:
            moved = copy_edges(second.waves, corner.vdd, code)
            if np.max(np.abs(moved - edges[code])) > SN_SHIFT_LIMIT:
                raise MeasureError(f"code {code}: the strobe copy moved with sn by "
                                   f"{np.max(np.abs(moved - edges[code])) * 1e12:.2f} ps")
            setup, hold = margins(second.waves, corner.vdd, code, moved)
            figures[f"rclk_setup_code{code}_ps"] = setup * 1e12
            figures[f"rclk_hold_code{code}_ps"] = hold * 1e12
    except (MeasureError, OSError, KeyError) as error:
        print(f"rclk bench failed: {error}", file=sys.stderr)
        return 1
    figures["rclk_setup_min_ps"] = min(figures[f"rclk_setup_code{code}_ps"] for code in CODES)
    figures["rclk_hold_min_ps"] = min(figures[f"rclk_hold_code{code}_ps"] for code in CODES)
    figures["cpu_s"] = sum(simulator.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
