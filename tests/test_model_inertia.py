import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, inertia, tables, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}
STEP = 0.5
LAW = {"tau_ps": 50.0, "clip_low_mv": 40.0, "clip_high_mv": 60.0, "threshold_rise_mv": 5.0,
       "threshold_fall_mv": 8.0, "delay_rise_ps": 150.0, "delay_fall_ps": 160.0, "leave_rise_ps": 120.0,
       "leave_fall_ps": 130.0}


def square_pulse(base, height, width, before=200.0, after=600.0):
    """An overdrive that sits at base, steps to height for width ps, and returns."""
    time = np.arange(0.0, before + width + after, STEP)
    return np.where((time >= before) & (time < before + width), height, base)


def crossing_after_step(base, height, threshold, tau):
    """Time for the law's response to climb past threshold after a step from base to height."""
    return tau * math.log((height - base) / (height - threshold))


# The law on known pulses

def test_response_settles_and_clips():
    level = inertia.response(np.full(400, -500.0), STEP, LAW)
    assert np.allclose(level, -LAW["clip_low_mv"])
    level = inertia.response(square_pulse(-10.0, 20.0, 1000.0), STEP, LAW)
    assert level[-1] == pytest.approx(-10.0, abs=0.01)
    assert level.max() == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("base", [-30.0, -500.0])
def test_pulse_of_known_area_passes_or_fails(base):
    height = 30.0
    # a deep base starts the response at the clip, not at the base itself
    start = max(base, -LAW["clip_low_mv"])
    needed = crossing_after_step(start, height, LAW["threshold_rise_mv"], LAW["tau_ps"])
    assert inertia.moves(square_pulse(base, height, needed - 3), STEP, LAW, rising=True) is None
    found = inertia.moves(square_pulse(base, height, needed + 3), STEP, LAW, rising=True)
    assert found == pytest.approx(200.0 + needed + LAW["delay_rise_ps"], abs=0.5)


def test_zero_peaks_a_step_by_its_ratio():
    peaking = {**LAW, "zero_ratio": 1.5}
    level = inertia.response(square_pulse(-10.0, 20.0, 1000.0), STEP, peaking)
    start = int(200.0 / STEP)
    # the step of 30 mV jumps by 1.5 times itself at once, then settles back to the pulse
    assert level[start] - level[start - 1] == pytest.approx(1.5 * 30.0, rel=0.05)
    assert level[start + int(600.0 / STEP)] == pytest.approx(20.0, abs=0.05)
    # zero_ratio 0 is the single pole
    assert np.allclose(inertia.response(square_pulse(-10.0, 20.0, 300.0), STEP, {**LAW, "zero_ratio": 0.0}),
                       inertia.response(square_pulse(-10.0, 20.0, 300.0), STEP, LAW))


def test_zero_lets_a_short_pulse_through_that_the_pole_alone_stops():
    height = 30.0
    needed = crossing_after_step(-LAW["clip_low_mv"], height, LAW["threshold_rise_mv"], LAW["tau_ps"])
    short = square_pulse(-500.0, height, needed / 3)
    assert inertia.moves(short, STEP, LAW, rising=True) is None
    assert inertia.moves(short, STEP, {**LAW, "zero_ratio": 1.5}, rising=True) is not None


def test_falling_pulse_uses_its_own_threshold_and_delay():
    height = -30.0
    needed = crossing_after_step(-LAW["clip_high_mv"], -height, LAW["threshold_fall_mv"], LAW["tau_ps"])
    overdrive = square_pulse(100.0, height, needed + 3)
    assert inertia.moves(overdrive, STEP, LAW, rising=False) == pytest.approx(
        200.0 + needed + LAW["delay_fall_ps"], abs=0.5)
    assert inertia.moves(square_pulse(100.0, height, needed - 3), STEP, LAW, rising=False) is None


def test_small_overdrive_never_moves_however_long():
    overdrive = square_pulse(-20.0, LAW["threshold_rise_mv"] - 0.5, 5000.0)
    assert inertia.moves(overdrive, STEP, LAW, rising=True) is None


def test_response_refuses_garbled_input():
    with pytest.raises(ModelError):
        inertia.response([1.0, math.nan, 2.0], STEP, LAW)
    with pytest.raises(ModelError):
        inertia.response([1.0], STEP, LAW)
    with pytest.raises(ModelError):
        inertia.response([1.0, 2.0], 0.0, LAW)


# The law in the block parameters

@pytest.fixture(scope="module")
def params():
    return blocks.load({**json.loads(CASE.read_text()), "equaliser": BEFORE_EQUALISER})


def with_law(params, **changes):
    result = copy.deepcopy(params)
    result["comparator"]["inertia"] = {**LAW, **changes}
    return result


def test_law_loads(params):
    assert blocks.inertia_law(blocks.load(with_law(params))) == LAW
    assert blocks.inertia_law(params) is None


def test_law_of_a_peaking_comparator_loads(params):
    # a peaking comparator answers a pulse just short of its trip point
    law = blocks.inertia_law(blocks.load(with_law(params, threshold_fall_mv=-1.0)))
    assert law["threshold_fall_mv"] == -1.0


@pytest.mark.parametrize("changes", [
    {"tau_ps": None}, {"tau_ps": math.nan}, {"tau_ps": -5.0}, {"clip_low_mv": "40"},
    {"threshold_rise_mv": 45.0}, {"threshold_fall_mv": -45.0}, {"zero_ratio": -0.5}, {"zero_ratio": "1"}, {"delay_fall_ps": 0.0}, {"leave_rise_ps": True},
])
def test_garbled_law_fails(params, changes):
    with pytest.raises(ModelError):
        blocks.load(with_law(params, **changes))


def test_law_that_is_not_a_dict_fails(params):
    broken = copy.deepcopy(params)
    broken["comparator"]["inertia"] = [LAW["tau_ps"]]
    with pytest.raises(ModelError):
        blocks.load(broken)


# The law in the timing model

UI = 125.0
SWING = 100.0


def lone_one_bit(params, height_mv, trip):
    """Bits 8 to 12 are 0, 0, 1, 0, 0: the pin sits SWING below the rail, and bit 10 is a lone
    1 that takes the input height_mv past the trip point for one UI."""
    pattern = waveform.lane_pattern(np.array([0, 0, 1, 0, 0, 0, 0, 0], dtype=np.int8), neighbours={})
    crossings = 1000.0 + UI * np.arange(pattern.crossing_count)
    time = np.arange(0, crossings[-1] + 800, STEP)
    low = -SWING
    pin_mv = np.where(time > crossings[8] - 300, low, 0.0)
    pin_mv = np.where((time >= crossings[10]) & (time < crossings[11]), trip + height_mv, pin_mv)
    vddq = params["vdd"]
    rail = np.full_like(time, vddq)
    wave = waveform.Waves(time, vddq, rail + pin_mv / 800, rail + pin_mv / 1000, rail, rail, rail,
                          rail, rail, rail, pattern, 8)
    return timing.LaneBit(params, wave, crossings=crossings, boost=0)


@pytest.mark.parametrize("height, answers", [(8.0, False), (40.0, True)])
def test_lone_one_counts_only_where_the_law_moves(params, height, answers):
    trip = -50.0
    law = blocks.load(with_law(params))
    bit = lone_one_bit(law, height, trip)
    change, _ = bit.times(trip, trip, bit.edges(16))
    row = 2
    assert bit.change[row] and bit.value[row] == 1
    assert np.isfinite(change[row]) == answers
    if answers:
        start = -LAW["clip_low_mv"]
        needed = crossing_after_step(start, height, LAW["threshold_rise_mv"], LAW["tau_ps"])
        expected = needed + LAW["delay_rise_ps"] + params["steering"]["tg_delay_ps"] - bit.edges(16)[row]
        assert change[row] == pytest.approx(expected, abs=1.0)
    # without the law any crossing counts
    plain = lone_one_bit(params, height, trip)
    assert np.isfinite(plain.times(trip, trip, plain.edges(16))[0][row])


def test_pass_table_carries_the_law(params, tmp_path):
    comparator = params["comparator"]
    lag = LAW["tau_ps"] * math.log(2)
    law = blocks.load(with_law(params, delay_rise_ps=comparator["delay_rise_ps"] - lag,
                               delay_fall_ps=comparator["delay_fall_ps"] - lag,
                               leave_rise_ps=comparator["delay_rise_ps"] - lag,
                               leave_fall_ps=comparator["delay_fall_ps"] - lag,
                               threshold_rise_mv=15.0, threshold_fall_mv=15.0))
    plain_grid = tables.pass_grid(timing.Byte(params, 8, boost=0), 1, 16)
    byte = timing.Byte(law, 8, boost=0)
    grid = tables.pass_grid(byte, 1, 16)
    assert grid.sum() < plain_grid.sum()
    widest = [max(table[:, deskew].all(axis=0).sum() for deskew in range(32)) for table in (grid, plain_grid)]
    assert widest[0] < widest[1]

    words = tables.read(tables.write(byte, tmp_path, tcode=16, trim=16)["host"])
    for parity in range(2):
        for deskew in (8, 16, 24):
            word = words[1 * 64 + parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
