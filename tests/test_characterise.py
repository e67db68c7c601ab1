import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise as ch  # noqa: E402
from model import inertia  # noqa: E402
from lane_measure import MeasureError  # noqa: E402

VDD = 0.7
UI = 125e-12


def ramp_edge(time, at, low, high, edge=20e-12):
    """A linear edge from low to high centred on `at`."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def square(time, edges, first_high=False, edge=20e-12):
    """Full-swing wave that toggles at every edge time."""
    wave = np.full_like(time, VDD if first_high else 0.0)
    level = first_high
    for at in edges:
        wave = wave + (ramp_edge(time, at, 0, -VDD if level else VDD, edge))
        level = not level
    return wave


# Corner header and netlist

def test_header_values():
    text = "* ss\n.include x.pm\n.temp 105\n.param vdd=0.665\n.param res_scale = 1.2 cap_scale=1.15\n"
    values = ch.header_values(text)
    assert values == {"temp": 105.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.15}


def test_header_values_garbled_number_fails():
    with pytest.raises(MeasureError):
        ch.header_values(".param res_scale=1.2x\n")
    with pytest.raises(MeasureError):
        ch.header_values(".temp\n")


def test_cell_ports_and_instance_order():
    text = (".subckt comparator pin strobe gate\n+ vtrip out vdd vss\nR1 a b 1\n.ends\n"
            ".subckt byte_wire a b len=40\n.ends\n")
    ports = ch.cell_ports(text)
    assert ports["comparator"] == ["pin", "strobe", "gate", "vtrip", "out", "vdd", "vss"]
    assert ports["byte_wire"] == ["a", "b"]
    line = ch.instance("x1", "comparator", ports, out="o", vss="0", vdd="vdd", pin="p", strobe="s",
                       gate="g", vtrip="v")
    assert line == "x1 p s g v o vdd 0 comparator"


def test_instance_fails_on_open_or_unknown_port():
    ports = {"deskew": ["sl_delayed", "sl_copy", "vdd", "vss"]}
    with pytest.raises(MeasureError):
        ch.instance("x1", "deskew", ports, sl_delayed="a", vdd="vdd", vss="0")
    with pytest.raises(MeasureError):
        ch.instance("x1", "deskew", ports, sl_delayed="a", sl_copy="b", vdd="vdd", vss="0", code0="0")
    with pytest.raises(MeasureError):
        ch.instance("x1", "trip_bias", ports)


def test_code_nodes():
    assert ch.code_nodes("tcode", 17) == {"tcode0": "vdd", "tcode1": "0", "tcode2": "0", "tcode3": "0",
                                         "tcode4": "vdd"}
    assert ch.code_nodes("fine", 6, 3) == {"fine0": "0", "fine1": "vdd", "fine2": "vdd"}


# ngspice output

def test_byte_routes_tie_absent_tracks_to_ground():
    lines = ch.byte_routes({"sl": "ws", "slb": "wsb"})
    assert len(lines) == 10 + 2 * len(ch.REPEATER_TAPS)
    assert lines[0] == "xbundle_left 0 0 0 ws_mid wsb_mid 0 0 0 0 ws4 wsb4 0 byte_bundle len=20"
    assert lines[2] == "xbundle0 0 0 0 ws0 wsb0 0 0 0 0 ws1 wsb1 0 byte_bundle len=40"
    assert not any(line.startswith("xbundle4 ") for line in lines)
    assert ch.byte_routes({"gate": "wg"})[2] == "xbundle0 0 0 wg0 0 0 0 0 0 wg1 0 0 0 byte_bundle len=40"


def test_byte_routes_break_the_spine_at_the_repeaters():
    lines = ch.byte_routes({"sl": "ws", "slb": "wsb"}, vdd="vdd_strobe", vss="vss")
    assert "xbundle1 0 0 0 ws1_in wsb1_in 0 0 0 0 ws2 wsb2 0 byte_bundle len=40" in lines
    assert "xbundle7 0 0 0 ws7 wsb7 0 0 0 0 ws8_in wsb8_in 0 byte_bundle len=40" in lines
    assert "xrepeat_slb6 wsb6_in wsb6 vdd_strobe vss spine_repeater" in lines
    assert len(ch.byte_routes({"gate": "wg"})) == 10


def test_lane_deck_routes_are_the_benches_routes():
    lane = (Path(__file__).resolve().parent.parent / "spice/lane.spice").read_text()
    found = [line.lower() for line in lane.splitlines() if line.lower().startswith(("xbundle", "xrepeat"))]
    tracks = {"strobe_t": "wt", "strobe_c": "wc", "gate": "wg", "sl": "ws", "slb": "wsb", "vtrip": "wv"}
    assert found == ch.byte_routes(tracks, vdd="vdd_strobe", vss="vss")


def test_byte_routes_match_the_bundle_ports():
    wire = (Path(__file__).resolve().parent.parent / "spice/wire.spice").read_text()
    ports = ch.cell_ports(wire)["byte_bundle"]
    assert len(ports) == 2 * len(ch.BYTE_TRACKS)
    with pytest.raises(MeasureError, match="no byte track"):
        ch.byte_routes({"dq": "wd"})


def test_printed_values():
    text = "junk\noffset0_mv = -4.2e+01\nlowpass_ps  =  69.3\nother = 3\n"
    assert ch.printed_values(text, ["offset0_mv", "lowpass_ps"]) == {"offset0_mv": -42.0, "lowpass_ps": 69.3}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = 2\nb = 3\n", "a = 1\nb = nan\n", "a = 1\nb = x1\n"])
def test_printed_values_missing_twice_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        ch.printed_values(text, ["a", "b"])


def test_log_with_completed_stepping_passes():
    text = ("Warning: singular matrix:  check node n.x1.n#t\nNote: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
            "Note: Source stepping completed\nNo. of Data Rows : 10\ncharacterise_done\n")
    ch.check_ngspice(text, "deck")


@pytest.mark.parametrize("text", [
    "", "No. of Data Rows : 10\n",
    "Warning: Dynamic gmin stepping failed\ncharacterise_done\n",
    "Error: no such vector v(x)\ncharacterise_done\n",
    "doAnalyses: TRAN:  Timestep too small\ncharacterise_done\n",
    "Warning from checkvalid: vector a is not available or has zero length.\ncharacterise_done\n",
])
def test_bad_log_fails(text):
    with pytest.raises(MeasureError):
        ch.check_ngspice(text, "deck")


def fake_ngspice(folder, script):
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("script", [
    "exit 0\n",
    "echo 'No. of Data Rows : 3'\nexit 0\n",
    "echo characterise_done\necho 'a = 1'\nexit 3\n",
    "echo characterise_done\nexit 0\n",
])
def test_simulator_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    simulator = ch.Simulator(tmp_path / "run")
    with pytest.raises(MeasureError):
        simulator.run("deck", "* title\n.end\n", prints=["a"], raw=True)
    assert "deck" in simulator.cpu


def test_simulator_reads_printed_values(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "echo 'a = 1.5'\necho characterise_done\nexit 0\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    result = ch.Simulator(tmp_path / "run").run("deck", "* title\n.end\n", prints=["a"])
    assert result.values == {"a": 1.5}


# Replays

def test_replay_points_follow_the_wave_and_start_late():
    time = np.linspace(0, 1e-9, 2001)
    wave = 0.6 + 0.03 * np.sin(2 * np.pi * 4e9 * time)
    points = ch.replay_points(time, wave, 0.2e-9, 0.8e-9, at=0.25e-9, tolerance=0.1e-3)
    assert points[0] == (0.0, pytest.approx(wave[400]))
    assert points[1][0] == pytest.approx(0.25e-9)
    times, values = np.array(points).T
    check = np.linspace(0.25e-9, 0.85e-9, 500)
    expected = 0.6 + 0.03 * np.sin(2 * np.pi * 4e9 * (check - 0.25e-9 + 0.2e-9))
    assert np.max(np.abs(np.interp(check, times, values) - expected)) < 0.2e-3
    assert len(points) < 400


def test_replay_source_text():
    line = ch.replay("in", "node", [(0.0, 0.1), (1e-12, 0.2)])
    assert line.startswith("bin node 0 v = pwl(time, ")
    assert "1.000000e-12, 0.2" in line


# Edges and delays

def test_paired_delays_keep_count_past_a_period():
    # the output lags by 280 ps, more than a strobe period, so pairing is by count
    inputs = 1e-9 + UI * np.arange(8)
    outputs = inputs + 280e-12
    delays = ch.paired_delays(inputs, outputs, [4, 5])
    assert delays == pytest.approx([280e-12, 280e-12])


def test_paired_delays_fail_on_missing_or_early_edges():
    inputs = UI * np.arange(6)
    with pytest.raises(MeasureError):
        ch.paired_delays(inputs, inputs[:4] + 10e-12, [4, 5])
    with pytest.raises(MeasureError):
        ch.paired_delays(inputs, inputs - 1e-12, [2, 3])


@pytest.mark.parametrize("first_rising", [True, False])
def test_split_rise_fall(first_rising):
    delays = [10e-12, 20e-12, 12e-12, 22e-12]
    rise, fall = ch.split_rise_fall(delays, [4, 5, 6, 7], first_rising)
    expected = (11e-12, 21e-12) if first_rising else (21e-12, 11e-12)
    assert (rise, fall) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        ch.split_rise_fall([1e-12], [4], True)


@pytest.mark.parametrize("slipped", [0, 1])
def test_split_rise_fall_fails_after_a_lost_edge(slipped):
    delays = [100e-12, 102e-12]
    delays[slipped] += 2 * UI
    with pytest.raises(MeasureError):
        ch.split_rise_fall(delays, [8, 9], True)


def test_check_settled():
    time = np.linspace(0, 1e-9, 101)
    ch.check_settled(time, np.full_like(time, 0.02), 0.5e-9, VDD, "a")
    ch.check_settled(time, np.full_like(time, VDD - 0.02), 0.5e-9, VDD, "a")
    with pytest.raises(MeasureError):
        ch.check_settled(time, np.full_like(time, 0.3), 0.5e-9, VDD, "a")


# Trip point from ramps

def comparator_on_ramps(trip, delay_up, delay_down, strobe=0.64, rate=0.03e9, half_span=0.02, width=0.4e-3):
    """Pin ramps around strobe + trip, out a delayed smooth step of the pin against trip."""
    start, turn = 150e-12, 150e-12 + 2 * half_span / rate
    time = np.linspace(0, 2 * turn - start, 40001)
    low = strobe + trip - half_span
    pin = np.where(time < start, low, np.where(time < turn, low + rate * (time - start),
                                                 low + 2 * half_span - rate * (time - turn)))
    delayed = np.where(time < turn, np.interp(time - delay_up, time, pin), np.interp(time - delay_down, time, pin))
    out = VDD / (1 + np.exp(-(delayed - strobe - trip) / width))
    return time, pin, out, start, turn


@pytest.mark.parametrize("delays", [(200e-12, 240e-12), (240e-12, 200e-12)])
def test_ramp_trip_known_answer(delays):
    time, pin, out, start, turn = comparator_on_ramps(-0.04, *delays)
    result = ch.ramp_trip(time, pin, out, VDD, start, turn, 0.64)
    rate = 0.03e9
    # the asymmetric delay leaves half its difference times the rate in the average
    assert result["trip"] == pytest.approx(-0.04 + rate * (delays[0] - delays[1]) / 2, abs=2e-6)
    assert result["lag"] == pytest.approx(rate * sum(delays) / 2, abs=2e-6)
    # logistic: out leaves 10 % of vdd at ln(9) widths below the trip
    assert result["departure"] == pytest.approx(0.4e-3 * np.log(9), rel=0.02)


def test_ramp_trip_fails_without_a_crossing():
    time, pin, out, start, turn = comparator_on_ramps(-0.04, 200e-12, 200e-12)
    with pytest.raises(MeasureError):
        ch.ramp_trip(time, pin, np.zeros_like(out), VDD, start, turn, 0.64)
    glitch = out.copy()
    glitch[(time > start) & (time < start + 50e-12)] = VDD
    with pytest.raises(MeasureError):
        ch.ramp_trip(time, pin, glitch, VDD, start, turn, 0.64)


def test_ramp_gain_known_answer():
    time, pin, _, start, turn = comparator_on_ramps(-0.04, 200e-12, 200e-12)
    amp = 0.35 - 3.5 * (pin - 0.60)
    assert ch.ramp_gain(time, pin, amp, 0.60, 0.003, start, turn) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        ch.ramp_gain(time, pin, amp, 0.90, 0.003, start, turn)


@pytest.mark.parametrize("pins", [(1, -0.3), (0.3, -1)])
def test_check_fine_ramp_edges_on_both_sides(pins):
    centre, reference, edge = -0.04, 0.64, ch.FINE_HALF_SPAN - 0.002
    results = {0: {"pin_up": reference + centre + edge * pins[0], "pin_down": reference + centre + edge * pins[1]}}
    with pytest.raises(MeasureError):
        ch.check_fine_ramp(results, [centre], [0], reference)
    results = {0: {"pin_up": reference + centre + 0.010, "pin_down": reference + centre - 0.010}}
    ch.check_fine_ramp(results, [centre], [0], reference)


# Small-signal loads

def test_series_rc():
    resistance, capacitance, frequency = 10e3, 7e-15, 4e9
    admittance = 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))
    assert ch.series_rc(admittance.real, admittance.imag, frequency) == pytest.approx((resistance, capacitance))
    with pytest.raises(MeasureError):
        ch.series_rc(-1e-4, 1e-4, frequency)


def test_load_figures():
    admittance = 1 / (10e3 + 1 / (2j * np.pi * 4e9 * 7e-15))
    omega = 2 * np.pi * 1e8
    values = {"strobe_y_re": admittance.real, "strobe_y_im": admittance.imag,
              "receiver_b": 2 * np.pi * 4e9 * 2e-15, "gate_b": omega * 0.3e-15,
              "deskew_b_low": omega * 0.2e-15, "deskew_b_high": omega * 0.4e-15, "demux_gate_b": omega * 1e-15,
              "lowpass_ps": 69.0, "vtrip_current": 1e-12}
    loads, lowpass = ch.load_figures(values)
    assert lowpass == 69.0
    assert loads["deskew_input_c"] == pytest.approx(0.3e-15)
    assert loads["receiver_input_c"] == pytest.approx(2e-15)
    values["gate_b"] = -1e-9
    with pytest.raises(MeasureError):
        ch.load_figures(values)
    values["gate_b"], values["vtrip_current"] = omega * 0.3e-15, -2e-6
    with pytest.raises(MeasureError):
        ch.load_figures(values)


def test_termination_figures():
    # 50 ohm to 0.7 V against 90 ohm: pad at 0.45 V, rx 10 ohm above it
    current = 0.7 / 140
    values = {"pad_dq": 90 * current, "rx_dq": 100 * current, "pad_st": 0.7 * 180 / 230, "rx_st": 0.7 * 190 / 230}
    figures, levels = ch.termination_figures(values, 0.7)
    assert figures["termination_ohm"] == pytest.approx(50)
    assert figures["termination_strobe_ohm"] == pytest.approx(50)
    assert figures["series_ohm"] == pytest.approx(10)
    assert levels["strobe_dc"] == pytest.approx((0.7 + 0.7 * 190 / 230) / 2)


def test_edge_charge():
    time = np.linspace(0, 1e-9, 10001)
    current = np.zeros_like(time)
    for at in (0.2e-9, 0.6e-9):
        current += -2e-4 * np.exp(-((time - at) / 10e-12) ** 2)
    expected = 2e-4 * 10e-12 * np.sqrt(np.pi)
    assert ch.edge_charge(time, current, [0.15e-9, 0.55e-9], 0.1e-9) == pytest.approx(expected, rel=1e-3)


# Steering break

@pytest.mark.parametrize("order", ["on_first", "off_first"])
def test_break_takes_the_later_of_on_and_off(order):
    time = np.linspace(0, 1e-9, 20001)
    edge = 0.4e-9
    on_fall, off_rise = (edge + 8e-12, edge + 13e-12) if order == "on_first" else (edge + 13e-12, edge + 8e-12)
    on_a = ramp_edge(time, on_fall, VDD, 0)
    off_a = ramp_edge(time, off_rise, 0, VDD)
    gates = {"a": (on_a, off_a), "b": (VDD - on_a, VDD - off_a)}
    assert ch.break_delays(time, gates, VDD, [edge]) == pytest.approx([13e-12], abs=1e-14)


def test_break_fails_when_no_gate_or_both_are_on():
    time = np.linspace(0, 1e-9, 1001)
    high, low = np.full_like(time, VDD), np.zeros_like(time)
    with pytest.raises(MeasureError):
        ch.break_delays(time, {"a": (high, low), "b": (high, low)}, VDD, [0.4e-9])
    with pytest.raises(MeasureError):
        ch.break_delays(time, {"a": (high, low), "b": (low, high)}, VDD, [0.4e-9])


# Whole measurements on synthetic waves

def strobe_path_waves(delays):
    """rx pair and every stage with known delays from the rx crossing, first edge rising."""
    time = np.arange(0, 2.4e-9, 0.5e-12)
    crossings = ch.SETTLE + 40e-12 + UI * np.arange(14)
    phase = 2 * np.pi * 4e9 * (time - crossings[0])
    waves = {"time": time, "v(rx_t)": 0.64 + 0.03 * np.sin(phase), "v(rx_c)": 0.64 - 0.03 * np.sin(phase)}
    total = 0.0
    for node, (rise, fall) in delays.items():
        total = total + np.array([rise, fall])
        edges = crossings + np.where(np.arange(14) % 2 == 0, total[0], total[1])
        waves[node] = square(time, edges)
    on_edges = np.sort(np.concatenate([edges + 12e-12, [0]]))[1:]
    waves["v(xsteer.on_a)"] = square(time, on_edges, first_high=True, edge=4e-12)
    waves["v(xsteer.off_a)"] = VDD - waves["v(xsteer.on_a)"]
    waves["v(xsteer.on_b)"] = VDD - waves["v(xsteer.on_a)"]
    waves["v(xsteer.off_b)"] = waves["v(xsteer.on_a)"]
    for probe in ("i(vprobe_sl)", "i(vprobe_slb)", "i(vprobe_in)", "i(vprobe_copy)", "i(vprobe_copyb)"):
        waves[probe] = np.zeros_like(time)
    return waves


def test_strobe_path_figures_known_answer():
    delays = {"v(sl)": (21e-12, 23e-12), "v(ws_mid)": (30e-12, 31e-12), "v(ws1)": (10e-12, 9e-12),
              "v(sl_copy)": (150e-12, 147e-12)}
    figures, edges, steady = ch.strobe_path_figures(strobe_path_waves(delays), VDD)
    assert figures["receiver_rise_ps"] == pytest.approx(21, abs=0.05)
    assert figures["receiver_fall_ps"] == pytest.approx(23, abs=0.05)
    assert figures["gate_delay_fall_ps"] == pytest.approx(31, abs=0.05)
    assert figures["byte_wire_rise_ps"] == pytest.approx(10, abs=0.05)
    assert figures["deskew_code0_path_fall_ps"] == pytest.approx(147, abs=0.05)
    assert figures["strobe_path_code0_rise_ps"] == pytest.approx(211, abs=0.05)
    assert figures["break_rise_ps"] == pytest.approx(12, abs=0.1)
    assert figures["strobe_path_lost_edges"] == 0


def test_strobe_path_figures_pair_the_steady_edges_after_a_lost_pulse():
    delays = {"v(sl)": (21e-12, 23e-12), "v(ws_mid)": (30e-12, 31e-12), "v(ws1)": (10e-12, 9e-12),
              "v(sl_copy)": (150e-12, 147e-12)}
    waves = strobe_path_waves(delays)
    # the byte wire swallows the first pulse, and so does everything after it
    time = waves["time"]
    first = ch.SETTLE + 40e-12
    for node, total in (("v(ws1)", 61e-12), ("v(sl_copy)", 211e-12)):
        waves[node] = np.where(time < first + UI + total + 30e-12, 0.0, waves[node])
    figures, edges, steady = ch.strobe_path_figures(waves, VDD)
    assert figures["byte_wire_rise_ps"] == pytest.approx(10, abs=0.05)
    assert figures["deskew_code0_path_fall_ps"] == pytest.approx(147, abs=0.05)
    assert figures["strobe_path_lost_edges"] == 2


def test_strobe_path_figures_fail_on_a_lost_edge():
    delays = {"v(sl)": (21e-12, 23e-12), "v(ws_mid)": (30e-12, 31e-12), "v(ws1)": (10e-12, 9e-12),
              "v(sl_copy)": (150e-12, 147e-12)}
    waves = strobe_path_waves(delays)
    waves["v(sl_copy)"] = np.where(waves["time"] > 0.9e-9, 0.0, waves["v(sl_copy)"])
    with pytest.raises(MeasureError):
        ch.strobe_path_figures(waves, VDD)


def test_strobe_channel_route_known_answer():
    time = np.arange(0, 2.4e-9, 0.5e-12)
    start = ch.STATIC_UI * UI + 330e-12
    phase = np.clip(2 * np.pi * 4e9 * (time - start), 0, None)

    def strobe(delay, sign, amplitude):
        shifted = np.clip(2 * np.pi * 4e9 * (time - start - delay), 0, None)
        return 0.63 + sign * amplitude * np.sin(shifted) - sign * amplitude * (shifted == 0) * 0

    waves = {"time": time, "v(wt4)": 0.63 + 0.03 * np.sin(phase), "v(wc5)": 0.63 - 0.03 * np.sin(phase),
             "v(wt1)": strobe(8e-12, 1, 0.028), "v(wc1)": strobe(13e-12, -1, 0.027)}
    figures, reference = ch.strobe_channel_figures(waves)
    assert figures["strobe_route_t_ps"] == pytest.approx(8, abs=0.05)
    assert figures["strobe_route_c_ps"] == pytest.approx(13, abs=0.05)
    assert reference[0] == pytest.approx(start, abs=1e-12)


def test_deskew_figures_with_correction():
    time = np.arange(0, 1.5e-9, 0.5e-12)
    inputs = ch.SETTLE + 60e-12 + UI * np.arange(8)
    waves = {"time": time, "v(deskew_in)": square(time, inputs, first_high=True)}
    for code in range(ch.CODES):
        # the first input edge falls; delays pass a strobe period at the high codes
        delays = np.where(np.arange(8) % 2 == 0, 100e-12 + 6e-12 * code, 98e-12 + 6e-12 * code)
        waves[f"v(copy{code})"] = square(time, inputs + delays, first_high=True)
    measured, rising = inputs[[5, 6]], [True, False]
    rises, falls, correction = ch.deskew_figures(waves, VDD, measured, rising, (102.0, 99.0))
    assert rises[0] == pytest.approx(102.0, abs=0.05)
    assert falls[0] == pytest.approx(99.0, abs=0.05)
    assert rises[31] == pytest.approx(102.0 + 186.0, abs=0.05)
    assert correction[0] == pytest.approx(102.0 - 98.0, abs=0.05)


def test_deskew_figures_after_a_swallowed_pulse():
    time = np.arange(0, 2e-9, 0.5e-12)
    inputs = ch.SETTLE + 60e-12 + np.array([0, 60, 250, 375, 500, 625, 750, 875]) * 1e-12
    waves = {"time": time, "v(deskew_in)": square(time, inputs)}
    for code in range(ch.CODES):
        delays = 100e-12 + 3e-12 * code
        kept = inputs if code < 20 else inputs[2:]
        waves[f"v(copy{code})"] = square(time, kept + delays)
    rises, falls, _ = ch.deskew_figures(waves, VDD, inputs[[6, 7]], [True, False], (100.0, 100.0))
    assert rises[25] == pytest.approx(175.0, abs=0.05)
    assert falls[31] == pytest.approx(193.0, abs=0.05)


def test_deskew_figures_fail_far_from_the_reference():
    time = np.arange(0, 1.5e-9, 0.5e-12)
    inputs = ch.SETTLE + 60e-12 + UI * np.arange(8)
    waves = {"time": time, "v(deskew_in)": square(time, inputs)}
    for code in range(ch.CODES):
        waves[f"v(copy{code})"] = square(time, inputs + 100e-12)
    with pytest.raises(MeasureError):
        ch.deskew_figures(waves, VDD, inputs[[6, 7]], [True, False], (180.0, 180.0))


def test_receiver_shift_known_answer():
    time = np.arange(0, 1e-9, 0.25e-12)
    edges = 0.1e-9 + UI * np.arange(6)
    offset_ps = 0.8 * ch.RECEIVER_OFFSET * 1e3 * 1e-12
    rising = np.arange(6) % 2 == 0
    waves = {"time": time, "v(sl_zero)": square(time, edges),
             "v(sl_plus)": square(time, edges + np.where(rising, -offset_ps, offset_ps)),
             "v(sl_minus)": square(time, edges + np.where(rising, offset_ps, -offset_ps))}
    assert ch.receiver_shift(waves, VDD) == pytest.approx(0.8, rel=1e-3)
    waves["v(sl_plus)"] = waves["v(sl_zero)"]
    waves["v(sl_minus)"] = waves["v(sl_zero)"]
    with pytest.raises(MeasureError):
        ch.receiver_shift(waves, VDD)


def test_gate_figures_known_answer():
    time = np.arange(0, ch.GATE_STOP, 1e-12)
    start = ch.GATE_START + 10e-12
    waves = {"time": time, "v(gate_in)": ramp_edge(time, start, 0, VDD)}
    for code in range(ch.GATE_FINE_CODES):
        waves[f"v(wg{code}_{ch.VICTIM_TAP})"] = ramp_edge(time, start + 110e-12 + 62e-12 * code, 0, VDD)
    delays = ch.gate_figures(waves, VDD)
    assert delays == pytest.approx([110 + 62 * code for code in range(8)], abs=0.01)
    waves["v(wg3_1)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        ch.gate_figures(waves, VDD)


def test_bit_figures_known_answer():
    time = np.arange(0, 1.6e-9, 0.25e-12)
    threshold = 0.60
    fall_at, rise_at = ch.BIT_START + 30e-12, ch.BIT_START + 480e-12
    pin = ramp_edge(time, fall_at, VDD, 0.5, 70e-12) + ramp_edge(time, rise_at, 0, VDD - 0.5, 70e-12)
    pin_cross = [fall_at + 70e-12 * (0.5 - (threshold - 0.5) / 0.2), rise_at + 70e-12 * ((threshold - 0.5) / 0.2 - 0.5)]
    out_a = VDD - ramp_edge(time, pin_cross[0] + 127e-12, 0, VDD) + ramp_edge(time, pin_cross[1] + 103e-12, 0, VDD)
    held = VDD - ramp_edge(time, pin_cross[0] + 130e-12, 0, VDD) + ramp_edge(time, pin_cross[1] + 106e-12, 0, VDD)
    waves = {"time": time, "v(pin)": pin, "v(out_a)": out_a, "v(out_b)": out_a, "v(xsteer.held)": held,
             "v(xsteer.on_a)": np.full_like(time, VDD)}
    result = ch.bit_figures(waves, VDD, threshold)
    assert result["delay_fall_ps"] == pytest.approx(127, abs=0.05)
    assert result["delay_rise_ps"] == pytest.approx(103, abs=0.05)
    assert result["tg_delay_ps"] == pytest.approx(3, abs=0.05)
    # 20 ps output edges leave the rail 8 ps before mid-rail
    assert result["leave_fall_ps"] == pytest.approx(127 - 8, abs=0.05)
    assert result["leave_rise_ps"] == pytest.approx(103 - 8, abs=0.05)


# Comparator inertia

LAW = {"tau_ps": 45.0, "clip_low_mv": 60.0, "clip_high_mv": 90.0, "threshold_rise_mv": 6.0,
       "threshold_fall_mv": 9.0}
LAW_DELAY = {"pulse": 165e-12, "bit_rise": 170e-12, "bit_fall": 176e-12}
# The pulse heights of the first comparator's deck, for a law of its speed
FIRST_PULSES = {
    "up_one": (+1, 1, (14, 20, 25, 30, 35, 40, 50, 65)),
    "up_two": (+1, 2, (4, 7, 10, 13, 16, 20, 28, 40)),
    "down_one": (-1, 1, (14, 20, 25, 30, 35, 40, 50, 65)),
    "down_two": (-1, 2, (4, 7, 10, 13, 16, 20, 28, 40)),
}
# A law of the second cut's speed, on the deck's own heights
FAST_LAW = {"tau_ps": 20.0, "clip_low_mv": 27.0, "clip_high_mv": 40.0, "threshold_rise_mv": 4.0,
            "threshold_fall_mv": 1.0}


def test_channel_pulse_peaks_at_one_and_starts_at_its_time():
    step = 0.5e-12
    edge = 1 - np.exp(-np.clip(np.arange(4000) * step - 100e-12, 0, None) / 40e-12)
    time = np.arange(0, 2e-9, 1e-12)
    shape = ch.channel_pulse(edge, step, UI, 500e-12, time)
    assert shape.max() == pytest.approx(1, abs=1e-3)
    # the edge's half-way point lands on the start, and the pulse's peak is the edge's rise in a UI
    assert np.interp(500e-12, time, shape) == pytest.approx(0.5 / (1 - np.exp(-UI / 40e-12)), abs=0.01)
    assert shape[time < 450e-12].max() == 0


def synthetic_pulses(rule, delay=LAW_DELAY["pulse"], pulses=None):
    """Pulse trains of trapezoids in the deck's windows, and out timed by the law itself."""
    excursions = []
    for train, (sign, width, heights) in (ch.INERTIA_PULSES if pulses is None else pulses).items():
        grid = np.arange(0, ch.INERTIA_START + len(heights) * ch.INERTIA_SPACING, ch.INERTIA_STEP)
        overdrive = np.full_like(grid, -sign * 120.0)
        for index, height in enumerate(heights):
            start = ch.INERTIA_START + index * ch.INERTIA_SPACING
            rise = np.clip((grid - start) / 60e-12 + 0.5, 0, 1) - np.clip((grid - start - width * UI) / 60e-12 + 0.5, 0, 1)
            overdrive += sign * (120.0 + height) * rise
        windows = ch.pulse_windows(len(heights))
        level = inertia.response(overdrive, ch.INERTIA_STEP * 1e12, rule)
        threshold = rule["threshold_rise_mv" if sign > 0 else "threshold_fall_mv"]
        crossed = ch.law_crossings(grid, level, threshold, sign, windows)
        events = [(sign, "pulse", window, None if at is None else at + delay)
                  for window, at in zip(windows, crossed)]
        excursions.append((grid, overdrive, events))
    return excursions


def synthetic_bit(rule, edge):
    """The bit deck's pin on the 70 ps or the slow edges and its figures under the law."""
    time = np.arange(0, 1.6e-9, 0.25e-12)
    threshold = 0.60
    fall_at, rise_at = ch.BIT_START + 30e-12, ch.BIT_START + 480e-12
    pin = ramp_edge(time, fall_at, VDD, 0.48, edge) + ramp_edge(time, rise_at, 0, VDD - 0.48, edge)
    waves = {"time": time, "v(pin)": pin}
    grid, overdrive = ch.overdrive_mv(time, pin, threshold)
    level = inertia.response(overdrive, ch.INERTIA_STEP * 1e12, rule)
    figures = {}
    for sense, sign, at in (("fall", -1, fall_at), ("rise", +1, rise_at)):
        pin_cross = ch.edges_after(time, pin, threshold, sign, at - edge)[0]
        crossing = ch.law_crossings(grid, level, rule[f"threshold_{sense}_mv"], sign,
                                    [(at - edge, at + 3 * UI)])[0]
        figures[f"delay_{sense}_ps"] = (crossing + LAW_DELAY[f"bit_{sense}"] - pin_cross) * 1e12
        figures[f"leave_{sense}_ps"] = figures[f"delay_{sense}_ps"] - 25.0
    return waves, figures, threshold


def test_inertia_fit_recovers_a_known_law():
    bits = [synthetic_bit(LAW, edge) for edge in (70e-12, 200e-12)]
    rule, figures = ch.fit_inertia(synthetic_pulses(LAW, pulses=FIRST_PULSES) + ch.bit_excursions(bits))
    assert figures["inertia_wrong_calls"] == 0 and figures["inertia_overlap_mv"] == 0
    assert figures["inertia_timing_rms_ps"] < 1.5
    assert figures["inertia_pulse_delay_rise_ps"] == pytest.approx(165, abs=15)
    delays, spread = ch.law_delays(rule, bits)
    assert spread < 5
    assert delays["delay_rise_ps"] == pytest.approx(170, abs=5)
    assert delays["delay_fall_ps"] == pytest.approx(176, abs=5)
    assert delays["delay_rise_ps"] - delays["leave_rise_ps"] == pytest.approx(25, abs=0.01)
    # the fitted law calls the pulses as the known one does
    for grid, overdrive, events in synthetic_pulses(LAW, pulses=FIRST_PULSES):
        level = inertia.response(overdrive, ch.INERTIA_STEP * 1e12, rule)
        for sign, _, window, out in events:
            threshold = rule["threshold_rise_mv" if sign > 0 else "threshold_fall_mv"]
            assert (ch.law_crossings(grid, level, threshold, sign, [window])[0] is None) == (out is None)


def test_inertia_fit_recovers_a_fast_law_on_the_deck_heights():
    for law in (FAST_LAW, {**FAST_LAW, "threshold_fall_mv": -1.5}, {**FAST_LAW, "zero_ratio": 1.5}):
        pulses = synthetic_pulses(law)
        for sign in (+1, -1):
            calls = [out is not None for _, _, events in pulses for s, _, _, out in events if s == sign]
            assert any(calls) and not all(calls)
        rule, figures = ch.fit_inertia(pulses)
        assert figures["inertia_wrong_calls"] == 0
        for grid, overdrive, events in pulses:
            level = inertia.response(overdrive, ch.INERTIA_STEP * 1e12, rule)
            for sign, _, window, out in events:
                threshold = rule["threshold_rise_mv" if sign > 0 else "threshold_fall_mv"]
                assert (ch.law_crossings(grid, level, threshold, sign, [window])[0] is None) == (out is None)


def test_pulse_overdrives_take_the_least_height_above_every_stay():
    pulses = synthetic_pulses(FAST_LAW)
    found = ch.pulse_overdrives(pulses)
    assert set(found) == {f"overdrive_{train}_mv" for train in ch.INERTIA_PULSES}
    for (train, (_, _, heights)), (_, _, events) in zip(ch.INERTIA_PULSES.items(), pulses):
        stays = [height for height, event in zip(heights, events) if event[3] is None]
        assert found[f"overdrive_{train}_mv"] == min(h for h in heights if h > max(stays))
    # a train whose tallest pulse stays has no figure
    grid, overdrive, events = pulses[0]
    events = [(sign, group, window, None) for sign, group, window, _ in events]
    assert math.isnan(ch.pulse_overdrives([(grid, overdrive, events)] + pulses[1:])["overdrive_up_one_mv"])


def test_inertia_fit_fails_when_the_pulses_bracket_nothing():
    easy = {**LAW, "threshold_rise_mv": 0.5}
    pulses = synthetic_pulses(easy, pulses=FIRST_PULSES)
    assert all(out is not None for _, _, events in pulses for sign, _, _, out in events if sign > 0)
    with pytest.raises(MeasureError, match="bracket"):
        ch.fit_inertia(pulses)


def test_inertia_outcomes_known_answer_and_garbled_input():
    time = np.arange(0, ch.INERTIA_START + 8 * ch.INERTIA_SPACING, 1e-12)
    waves = {"time": time}
    moved = {}
    for train, (sign, _, heights) in ch.INERTIA_PULSES.items():
        rail = 0.0 if sign > 0 else VDD
        out = np.full_like(time, rail)
        moved[train] = [index % 3 == 0 for index in range(len(heights))]
        for index, flag in enumerate(moved[train]):
            if flag:
                at = ch.INERTIA_START + index * ch.INERTIA_SPACING + 250e-12
                out += sign * (ramp_edge(time, at, 0, VDD) - ramp_edge(time, at + 200e-12, 0, VDD))
        waves[f"v(out_{train})"] = out
    found = ch.inertia_outcomes(waves, VDD)
    for train, flags in moved.items():
        assert [value is not None for value in found[train]] == flags
        first = found[train][0]
        assert first == pytest.approx(ch.INERTIA_START + 250e-12, abs=1e-12)

    missing = dict(waves)
    del missing["v(out_up_two)"]
    with pytest.raises(MeasureError, match="no v\\(out_up_two\\)"):
        ch.inertia_outcomes(missing, VDD)
    stuck = dict(waves)
    stuck["v(out_down_one)"] = np.where(time > 3e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        ch.inertia_outcomes(stuck, VDD)


def test_law_delays_fail_when_the_law_never_answers():
    bits = [synthetic_bit(LAW, 70e-12)]
    with pytest.raises(MeasureError, match="never answers"):
        ch.law_delays({**LAW, "threshold_fall_mv": 89.0}, bits)


# Model and lane bench helpers

import receiver  # noqa: E402


def test_error_pct():
    assert receiver.error_pct(60.0, 50.0) == pytest.approx(20.0)
    assert receiver.error_pct(40.0, 50.0) == pytest.approx(-20.0)
    assert receiver.error_pct(5.0, -10.0) == pytest.approx(150.0)
    assert receiver.error_pct(5.0, 0.0) == np.inf
    assert receiver.error_pct(np.nan, 10.0) == np.inf


def test_check_settled_at_a_given_rail():
    time = np.linspace(0, 1e-9, 101)
    ch.check_settled(time, np.full_like(time, 0.02), 0.5e-9, VDD, "a", rail=0.0)
    with pytest.raises(MeasureError):
        ch.check_settled(time, np.full_like(time, VDD), 0.5e-9, VDD, "a", rail=0.0)
