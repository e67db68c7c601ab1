import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deskew  # noqa: E402
from lane_measure import MeasureError  # noqa: E402

VDD = 0.7
UI = 125e-12
STEP = 0.1e-12


def square(time, edges, edge=15e-12):
    """Full-swing wave, low at first, toggling at every edge time (mid-rail crossings)."""
    wave = np.zeros_like(time)
    sign = 1.0
    for at in edges:
        wave += sign * VDD * np.clip((time - at) / edge + 0.5, 0, 1)
        sign = -sign
    return wave


def steady_pair(rise_delay, fall_delay, count=12, start=400e-12):
    time = np.arange(0, start + (count + 4) * UI, STEP)
    inputs = start + UI * np.arange(count)
    outputs = inputs + np.where(np.arange(count) % 2 == 0, rise_delay, fall_delay)
    return time, square(time, inputs), square(time, outputs), inputs


# Steady delays

def test_steady_delays_known_rise_and_fall():
    time, source, target, _ = steady_pair(150e-12, 170e-12)
    rise, fall = deskew.steady_delays(time, source, target, VDD, 300e-12)
    assert rise == pytest.approx(150e-12, abs=0.05e-12)
    assert fall == pytest.approx(170e-12, abs=0.05e-12)


def test_steady_delays_past_a_strobe_period_pair_by_count():
    time, source, target, _ = steady_pair(290e-12, 280e-12)
    rise, fall = deskew.steady_delays(time, source, target, VDD, 300e-12)
    assert rise == pytest.approx(290e-12, abs=0.05e-12)
    assert fall == pytest.approx(280e-12, abs=0.05e-12)


def test_steady_delays_lost_edge_fails():
    time = np.arange(0, 400e-12 + 16 * UI, STEP)
    inputs = 400e-12 + UI * np.arange(12)
    outputs = inputs + 100e-12
    # the output swallows the pulse of edges 7 and 8, so later edges pair with the wrong ones
    kept = np.delete(outputs, [7, 8])
    with pytest.raises(MeasureError):
        deskew.steady_delays(time, square(time, inputs), square(time, kept), VDD, 300e-12)


def test_steady_delays_unsettled_edge_fails():
    time = np.arange(0, 400e-12 + 16 * UI, STEP)
    inputs = 400e-12 + UI * np.arange(12)
    outputs = inputs + 100e-12
    outputs[8] += 1e-12
    with pytest.raises(MeasureError):
        deskew.steady_delays(time, square(time, inputs), square(time, outputs), VDD, 300e-12)


def test_steady_delays_missing_edge_fails():
    time = np.arange(0, 400e-12 + 16 * UI, STEP)
    inputs = 400e-12 + UI * np.arange(12)
    with pytest.raises(MeasureError):
        deskew.steady_delays(time, square(time, inputs), square(time, inputs[:8] + 100e-12), VDD, 300e-12)


def test_steady_delays_output_not_settled_fails():
    time, source, target, _ = steady_pair(150e-12, 170e-12)
    target = target + 0.2 * VDD * (time < 350e-12)
    with pytest.raises(MeasureError):
        deskew.steady_delays(time, source, target, VDD, 300e-12)


# Steps over the codes

def test_code_steps_known_answer_least_on_fall():
    rises = 100 + 2.7 * np.arange(32)
    falls = 98 + 2.6 * np.arange(32)
    falls[12:] -= 1.2
    found = deskew.code_steps(rises, falls)
    assert found["step_min"] == pytest.approx(1.4)
    assert (found["step_min_edge"], found["step_min_code"]) == ("fall", 12)
    assert found["step_max"] == pytest.approx(2.7)
    assert found["step_max_edge"] == "rise"
    assert found["range"] == pytest.approx(2.6 * 31 - 1.2)
    assert found["range_edge"] == "fall"


def test_code_steps_known_answer_least_on_rise():
    rises = 100 + 2.7 * np.arange(32)
    falls = 98 + 2.6 * np.arange(32)
    rises[20:] -= 1.0
    rises[21:] += 4.0
    found = deskew.code_steps(rises, falls)
    assert (found["step_min"], found["step_min_edge"], found["step_min_code"]) == (pytest.approx(1.7), "rise", 20)
    assert (found["step_max"], found["step_max_edge"], found["step_max_code"]) == (pytest.approx(6.7), "rise", 21)
    assert found["range_edge"] == "fall"


def test_code_steps_non_monotonic_gives_negative_least_step():
    rises = 100 + 2.7 * np.arange(32)
    rises[5] = rises[4] - 0.5
    found = deskew.code_steps(rises, rises + 1)
    assert found["step_min"] == pytest.approx(-0.5)


def test_code_steps_garbled_input_fails():
    with pytest.raises(MeasureError):
        deskew.code_steps(np.arange(32.0), np.arange(31.0))
    with pytest.raises(MeasureError):
        deskew.code_steps([1.0, np.nan, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        deskew.code_steps([1.0], [1.0])


def test_step_figures_in_ps_and_worst_edge_named():
    rises = (100 + 2.7 * np.arange(32)) * 1e-12
    falls = 98 + 2.6 * np.arange(32)
    falls[9:] -= 0.5
    figures, notes = deskew.step_figures(list(rises), list(falls * 1e-12))
    assert figures["step_min_ps"] == pytest.approx(2.1)
    assert figures["range_ps"] == pytest.approx(2.6 * 31 - 0.5)
    assert figures["delay_code31_rise_ps"] == pytest.approx(100 + 2.7 * 31)
    assert "falling edge, code 8 to 9" in notes[0]


# Half-periods of the burst

def burst_wave(widths, start=1e-9, swing=(0.0, VDD)):
    edges = start + 50e-12 + np.concatenate([[0.0], np.cumsum(widths)])
    time = np.arange(0, edges[-1] + 300e-12, STEP)
    return time, swing[0] + (swing[1] - swing[0]) / VDD * square(time, edges), start


def test_half_periods_known_answer():
    widths = [45e-12, 160e-12, 110e-12, 135e-12, 125e-12]
    time, wave, start = burst_wave(widths)
    found, lost = deskew.half_periods(time, wave, start, 6, VDD / 2, (0.07, 0.63))
    assert lost == 0
    assert found == pytest.approx(widths, abs=0.05e-12)


def test_half_periods_runt_counts_as_lost():
    time, wave, start = burst_wave([45e-12, 160e-12, 110e-12, 135e-12, 125e-12])
    edges = start + 50e-12 + np.array([0, 45e-12])
    # the first pulse only reaches 0.6 V, above mid-rail but short of 90 %
    wave = np.where((time > edges[0] - 20e-12) & (time < edges[1] + 20e-12), np.minimum(wave, 0.6), wave)
    found, lost = deskew.half_periods(time, wave, start, 6, VDD / 2, (0.07, 0.63))
    assert lost == 1
    assert found.size == 5


def test_half_periods_low_runt_counts_as_lost():
    time, wave, start = burst_wave([125e-12, 40e-12, 125e-12, 125e-12, 125e-12])
    edges = start + 50e-12 + np.cumsum([0, 125e-12, 40e-12])
    wave = np.where((time > edges[1] - 20e-12) & (time < edges[2] + 20e-12), np.maximum(wave, 0.1), wave)
    _, lost = deskew.half_periods(time, wave, start, 6, VDD / 2, (0.07, 0.63))
    assert lost == 1


def test_half_periods_swallowed_pulse_counts_as_lost():
    time, wave, start = burst_wave([125e-12, 125e-12, 125e-12])
    found, lost = deskew.half_periods(time, wave, start, 6, VDD / 2, (0.07, 0.63))
    assert lost == 2
    assert found.size == 3


def test_half_periods_differential_without_swing():
    widths = [80e-12, 150e-12, 105e-12, 140e-12, 125e-12]
    time, wave, start = burst_wave(widths, swing=(-0.04, 0.04))
    found, lost = deskew.half_periods(time, wave, start, 6, 0.0)
    assert lost == 0
    assert found == pytest.approx(widths, abs=0.05e-12)


def test_half_periods_garbled_or_missing_input_fails():
    time, wave, start = burst_wave([125e-12] * 5)
    with pytest.raises(MeasureError):
        deskew.half_periods(time, wave + 0.5, start, 6, VDD / 2, (0.07, 0.63))
    with pytest.raises(MeasureError):
        deskew.half_periods(time, np.where(time > 1.5e-9, np.nan, wave), start, 6, VDD / 2)
    with pytest.raises(MeasureError):
        deskew.half_periods(time[:2], wave[:2], start, 6, VDD / 2)
    with pytest.raises(MeasureError):
        deskew.half_periods(time, wave, start, 5, VDD / 2)
    with pytest.raises(MeasureError):
        deskew.half_periods(time, wave, time[-1] + 1e-9, 6, VDD / 2)


def test_half_periods_added_edges_count():
    time, wave, start = burst_wave([125e-12] * 5)
    found, lost = deskew.half_periods(time, wave, start, 4, VDD / 2, (0.07, 0.63))
    assert lost == 2
    assert found.size == 5


def test_narrowest_picks_least_in_both_orders_and_zero_on_loss():
    short, wide = (np.array([90e-12, 150e-12]), 0), (np.array([120e-12, 130e-12]), 0)
    assert deskew.narrowest([short, wide]) == pytest.approx(90e-12)
    assert deskew.narrowest([wide, short]) == pytest.approx(90e-12)
    assert deskew.narrowest([wide, (np.array([120e-12]), 1)]) == 0.0
    with pytest.raises(MeasureError):
        deskew.narrowest([])


def test_path_figures_stage_table_and_lost_edge():
    good = {stage: (np.array([80e-12, 150e-12]), 0) for stage in deskew.STAGES}
    slow = dict(good, sl_copy=(np.array([60e-12, 170e-12]), 0))
    figures, notes = deskew.path_figures({0: good, 31: slow}, 20)
    assert figures["min_half_period_ps"] == pytest.approx(60)
    assert figures["half_period_sl_copy_code0_ps"] == pytest.approx(80)
    assert figures["half_period_deskew_in_ps"] == pytest.approx(80)
    assert not notes
    lost = dict(good, sl_copy=(np.array([170e-12]), 2))
    figures, notes = deskew.path_figures({0: good, 31: lost}, 20)
    assert figures["min_half_period_ps"] == 0
    assert any("code 31" in note for note in notes)


def test_stage_half_periods_expect_the_blanked_edges_missing():
    widths = [60e-12, 170e-12, 85e-12, 160e-12, 95e-12, 150e-12, 110e-12, 140e-12, 125e-12]
    time, full, start = burst_wave(widths)
    _, blanked, _ = burst_wave([150e-12, 140e-12, 115e-12, 135e-12, 125e-12], start=start + 250e-12)
    blanked = np.interp(time, np.arange(blanked.size) * STEP, blanked, right=0.0)
    waves = {"time": time, "v(wt4)": full / VDD * 0.08 - 0.04, "v(wc5)": np.zeros_like(time), "v(sl)": full,
             "v(ws_mid)": blanked, "v(ws1)": blanked, "v(sl_copy)": blanked}
    found = deskew.stage_half_periods(waves, VDD, start, 10)
    assert deskew.BLANKED_EDGES == 4
    assert found["sl"][1] == 0 and found["sl"][0][0] == pytest.approx(60e-12, abs=0.05e-12)
    assert found["sl_copy"][1] == 0 and found["sl_copy"][0][0] == pytest.approx(150e-12, abs=0.05e-12)
    waves["v(sl_copy)"] = full
    assert deskew.stage_half_periods(waves, VDD, start, 10)["sl_copy"][1] == 4


def test_stage_half_periods_missing_node_fails():
    time, wave, start = burst_wave([125e-12] * 5)
    waves = {"time": time, "v(wt4)": wave - 0.3, "v(wc5)": np.zeros_like(time)}
    with pytest.raises(KeyError):
        deskew.stage_half_periods(waves, VDD, start, 6)


# Burst and decks

def test_path_burst_counts_every_strobe_transition():
    pattern, start, sent = deskew.path_burst()
    assert start == pytest.approx((deskew.IDLE_UI + 8) * UI)
    assert sent == 8 + deskew.DATA_UI + 4
    assert pattern.strobe_t[int(round(start / UI)) - 1] == 0
    assert pattern.strobe_t[int(round(start / UI))] == 1


def test_step_deck_has_every_code_on_its_own_driver(tmp_path):
    ports = {"deskew": ["sl_delayed", "code0", "code1", "code2", "code3", "code4", "sl_copy", "slb_copy", "vdd",
                        "vss"],
             "steering": ["out_a", "out_b", "sl_copy", "sn", "vdd", "vss"],
             "demux": ["sn", "sl_copy", "slb_copy", "gate", "q0", "q1", "q2", "q3", "vdd", "vss"]}
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    text = deskew.step_deck(corner, ports, "steps")
    assert text.startswith("* ")
    assert text.count(" logic_driver\n") == 32 + 1
    assert "xdeskew5 in5 vdd 0 vdd 0 0 sl_copy5 slb_copy5 vdd 0 deskew" in text
    assert "xdeskew31 in31 vdd vdd vdd vdd vdd sl_copy31 slb_copy31 vdd 0 deskew" in text
    assert "xdemux7 sn7 sl_copy7 slb_copy7 gate q0_7 q1_7 q2_7 q3_7 vdd 0 demux" in text
