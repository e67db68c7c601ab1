import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane_measure import steering_choice as lane_steering_choice  # noqa: E402
from model import blocks, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}
UI = 125.0
TAU = 30.0
SWING = 100.0
TRIP = -50.0
DROOP_START = 20.0


def rc_byte_bit(params):
    """Bits 8 to 11 are 0, 0, 1, 1: the pin falls through an RC at bit 8, rises at bit 10, and
    droops at 1 mV/ps from 20 ps into bit 11. The strobes sit at the rail."""
    pattern = waveform.lane_pattern(np.array([0, 0, 1, 1], dtype=np.int8), neighbours={})
    crossings = 1000.0 + UI * np.arange(pattern.crossing_count)
    time = np.arange(0, crossings[-1] + 800, 0.5)
    fall, rise, droop = crossings[8], crossings[10], crossings[11] + DROOP_START
    pin_mv = np.where(time > fall, -SWING * (1 - np.exp(-(time - fall) / TAU)), 0.0)
    pin_mv = np.where(time > rise, -SWING * np.exp(-(time - rise) / TAU), pin_mv)
    pin_mv = pin_mv - np.clip(time - droop, 0, None)
    vddq = params["vdd"]
    rail = np.full_like(time, vddq)
    wave = waveform.Waves(time, vddq, rail + pin_mv / 800, rail + pin_mv / 1000, rail, rail, rail,
                          rail, rail, rail, pattern, 8)
    return timing.LaneBit(params, wave, crossings=crossings, boost=0), crossings


@pytest.fixture(scope="module")
def params():
    return blocks.load({**json.loads(CASE.read_text()), "equaliser": BEFORE_EQUALISER})


@pytest.mark.parametrize("windows", ["bit", "lane"])
def test_rc_step_crossing_and_departure(params, windows):
    bit, _ = rc_byte_bit(params)
    edges = bit.edges(16)
    change, departure = bit.times(TRIP, TRIP, edges, windows)
    tg = params["steering"]["tg_delay_ps"]
    comparator = params["comparator"]
    crossing = TAU * math.log(SWING / (SWING + TRIP))
    assert change[0] == pytest.approx(crossing + comparator["delay_fall_ps"] + tg - edges[0], abs=1.0)
    assert change[2] == pytest.approx(crossing + comparator["delay_rise_ps"] + tg - edges[2], abs=1.0)
    assert math.isnan(change[1]) and math.isnan(departure[0])
    # Bit 9 holds 0 at -100 mV, and bit 10's rise is the first thing that moves it, inside
    # the UI after bit 9's edge
    rise_past = UI + TAU * math.log(SWING / (comparator["departure_mv"] - TRIP))
    assert departure[1] == pytest.approx(rise_past + comparator["delay_rise_ps"] + tg - edges[1], abs=1.0)
    # bit 11 droops from about 0 mV to trip + departure
    level = TRIP + comparator["departure_mv"]
    leftover = SWING * math.exp(-(UI + DROOP_START) / TAU)
    reach = DROOP_START - level - leftover
    assert departure[3] == pytest.approx(reach + comparator["delay_fall_ps"] + tg - edges[3], abs=1.0)


def test_rc_step_gap_and_passes(params):
    bit, _ = rc_byte_bit(params)
    edges = bit.edges(16)
    change, departure = bit.times(TRIP, TRIP, edges)
    found = timing.gap(change, departure)
    assert found["latest_change_ps"] == pytest.approx(np.nanmax(change))
    assert found["gap_ps"] == pytest.approx(np.nanmin(departure) - np.nanmax(change))
    inside = (found["latest_change_ps"] + found["earliest_departure_ps"]) / 2
    assert timing.passes(change, departure, inside)
    assert not timing.passes(change, departure, found["latest_change_ps"] - 1)
    assert not timing.passes(change, departure, found["earliest_departure_ps"] + 1)


def test_change_already_across_fails(params):
    bit, _ = rc_byte_bit(params)
    # a trip point above the held high level: the input is already below it before bit 8
    change, _ = bit.times(10.0, 10.0, bit.edges(16))
    assert np.isinf(change[0])
    with pytest.raises(ModelError, match="never crosses"):
        timing.gap(change, np.array([np.nan, 30.0, np.nan, 40.0]))


def test_gap_picks_latest_change_and_earliest_departure_in_both_orders():
    change = np.array([-30.0, np.nan, -12.0, np.nan])
    departure = np.array([np.nan, 40.0, np.nan, 25.0])
    forward = timing.gap(change, departure)
    backward = timing.gap(change[::-1], departure[::-1])
    assert forward == backward
    assert forward["latest_change_ps"] == -12.0
    assert forward["earliest_departure_ps"] == 25.0
    assert forward["gap_ps"] == 37.0


def test_gap_needs_both_kinds_of_bit():
    with pytest.raises(ModelError):
        timing.gap(np.array([-10.0, -20.0]), np.array([np.nan, np.nan]))


def test_steering_choice_follows_the_lane():
    rng = np.random.default_rng(5)
    for _ in range(20):
        bits = rng.integers(0, 2, 40)
        assert np.array_equal(timing.steering_choice(bits), lane_steering_choice(bits))
    # A after the gate; a no-change first bit swaps to B, a change keeps it
    assert list(timing.steering_choice([1, 0, 0, 1])) == [1, 1, 0, 0]


def test_skews_are_checked(params):
    with pytest.raises(ModelError):
        timing.Byte(params, 8, skews_ps=[0.0] * 7, boost=0)
    with pytest.raises(ModelError):
        timing.Byte(params, 8, skews_ps=[0.0] * 7 + [math.nan], boost=0)


SLEW = {"fall": {"slope_mv_per_ps": [1.0, 4.0], "delay_ps": [150.0, 130.0], "leave_ps": [135.0, 115.0]},
        "rise": {"slope_mv_per_ps": [1.0, 4.0], "delay_ps": [140.0, 120.0], "leave_ps": [125.0, 105.0]}}


def with_slew(params, slew=SLEW, **leave):
    changed = json.loads(json.dumps(params))
    changed["comparator"]["slew"] = slew
    changed["comparator"].update(leave)
    return blocks.load(changed)


def log_between(slope, slow, fast):
    return slow + (fast - slow) * math.log(slope) / math.log(4.0)


@pytest.mark.parametrize("windows", ["bit", "lane"])
def test_delays_follow_the_slope_at_the_crossing(params, windows):
    bit, _ = rc_byte_bit(with_slew(params))
    edges = bit.edges(16)
    change, departure = bit.times(TRIP, TRIP, edges, windows)
    tg = params["steering"]["tg_delay_ps"]
    crossing = TAU * math.log(SWING / (SWING + TRIP))
    # the RC input crosses the trip point at (SWING + TRIP) / TAU mV/ps either way
    slope = (SWING + TRIP) / TAU
    assert change[0] == pytest.approx(crossing + log_between(slope, 150, 130) + tg - edges[0], abs=1.0)
    assert change[2] == pytest.approx(crossing + log_between(slope, 140, 120) + tg - edges[2], abs=1.0)
    departure_mv = params["comparator"]["departure_mv"]
    rise_past = UI + TAU * math.log(SWING / (departure_mv - TRIP))
    slope = (departure_mv - TRIP) / TAU
    assert departure[1] == pytest.approx(rise_past + log_between(slope, 125, 105) + tg - edges[1], abs=1.0)


def test_departure_uses_the_leave_delays(params):
    plain, _ = rc_byte_bit(params)
    leaving, _ = rc_byte_bit(with_slew(params, slew=None, leave_rise_ps=100.0, leave_fall_ps=110.0))
    edges = plain.edges(16)
    _, before = plain.times(TRIP, TRIP, edges)
    change, after = leaving.times(TRIP, TRIP, edges)
    # bit 9 holds 0 (out would rise), bit 11 holds 1 (out would fall)
    assert after[1] == pytest.approx(before[1] - params["comparator"]["delay_rise_ps"] + 100.0)
    assert after[3] == pytest.approx(before[3] - params["comparator"]["delay_fall_ps"] + 110.0)
    assert np.allclose(change[[0, 2]], plain.times(TRIP, TRIP, edges)[0][[0, 2]])


def test_a_departure_is_never_later_than_the_lane_counts_it(params):
    bit, _ = rc_byte_bit(with_slew(params))
    edges = bit.edges(16)
    _, departure = bit.times(TRIP, TRIP, edges + 3 * UI)
    assert np.nanmax(departure) <= UI + params["steering"]["tg_delay_ps"] + 1e-9
