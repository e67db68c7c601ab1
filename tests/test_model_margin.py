import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, margin, search, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}


def load_case(path=CASE):
    return blocks.load({**json.loads(path.read_text()), "equaliser": BEFORE_EQUALISER})


@pytest.fixture(scope="module")
def byte():
    return timing.Byte(load_case(), 8, boost=0)


@pytest.fixture(scope="module")
def trained(byte):
    return search.centre(byte)


def test_45_mv_offset_closes_the_gap(byte, trained):
    codes = (trained["tcode"], trained["deskew"], trained["trim"])
    still = margin.figures(byte, *codes, offset_mv=0.0)
    moved = margin.figures(byte, *codes, offset_mv=45.0)
    assert still["gap_offset_ps"] == pytest.approx(still["gap_ps"])
    assert still["gap_ps"] > 40
    assert moved["gap_ps"] == pytest.approx(still["gap_ps"])
    assert moved["gap_offset_ps"] < still["gap_ps"] - 40
    assert moved["margin_ps"] < 0 < still["margin_ps"]


def test_worst_offset_sign_in_both_orders(byte, trained):
    args = (byte, byte.VICTIM, trained["tcode"], trained["deskew"][byte.VICTIM], trained["trim"])
    signs = margin.offset_signs(11.3)
    forward = margin.offset_gap(*args, offset_mv=11.3, signs=signs)
    backward = margin.offset_gap(*args, offset_mv=11.3, signs=signs[::-1])
    each = [margin.offset_gap(*args, signs=[pair])["gap_ps"] for pair in signs]
    assert len(set(np.round(each, 6))) > 1
    assert forward["gap_ps"] == backward["gap_ps"] == min(each)
    signs_found = [(found["offset_a_mv"], found["offset_b_mv"]) for found in (forward, backward)]
    assert signs_found[0] == signs_found[1]


def test_margin_formula(byte):
    params = byte.params
    assert margin.margin_1e12(params, 50.0) == pytest.approx(25 - 7.034 - 5 - 0.65)


def test_bathtub_known_answer(byte):
    curve = margin.bathtub(byte.params, np.array([-10.0, np.nan]), np.array([np.nan, 30.0]))
    allowance = 5 + 0.65
    # one bit in two, half its tail, where the slice meets a moved change
    at = margin.bathtub(byte.params, np.array([-10.0, np.nan]), np.array([np.nan, 30.0]),
                        [-10 + allowance, 10.0])["ber"]
    assert at[0] == pytest.approx(0.25, rel=1e-9)
    assert at[1] < 1e-30
    assert curve["width_1e12_ps"] == pytest.approx(40 - 2 * allowance - 2 * 7.034, abs=1.0)
    with pytest.raises(ModelError):
        margin.bathtub(byte.params, np.array([math.inf, np.nan]), np.array([np.nan, 30.0]))


def test_lane_prediction_agrees_with_bit_windows_when_centred(byte, trained):
    lane = margin.predict_lane(byte, trained["tcode"], trained["deskew"], trained["trim"])
    found = margin.figures(byte, trained["tcode"], trained["deskew"], trained["trim"], offset_mv=0.0)
    assert lane["gap_ps"] == pytest.approx(found["gap_ps"], abs=0.01)
    assert lane["errors_expected"] == 0
    assert lane["margin_ps"] == pytest.approx(min(12.5 - lane["latest_change_ps"],
                                                  lane["earliest_departure_ps"] - 12.5))


def test_trip_code_centres_its_window(byte, trained):
    low, high = trained["tcode_window"]
    assert low <= trained["tcode"] <= high
    assert trained["equal_low_mv"] < trained["middle_mv"] < trained["equal_high_mv"]
    # the second sweep sees 4 codes either side of the first centre, as the logic's does
    first = trained["tcode_first"]
    seen = (max(low, first - search.TCODE_REACH), min(high, first + search.TCODE_REACH))
    assert trained["tcode"] == (seen[0] + seen[1] + 1) // 2


def test_longest_run_takes_the_first_of_equal_runs_within_its_bounds():
    flags = [0, 1, 1, 0, 1, 1, 0, 1, 1, 1]
    assert search.longest_run(flags) == (7, 9)
    assert search.longest_run(flags, 0, 6) == (1, 2)
    assert search.longest_run(flags, 5, 8) == (7, 8)
    assert search.longest_run([0, 0, 0]) is None
    assert search.run_centre((7, 8)) == 8


def test_window_picks_the_run_around_a_code_in_both_orders():
    flags = [0, 1, 1, 0, 1, 1, 1, 1, 0]
    assert search.window(flags, 2) == (1, 2)
    assert search.window(flags) == (4, 7)
    assert search.window(flags[::-1]) == (1, 4)
    assert search.window([0, 0]) is None


def test_garbled_offsets_fail(byte, trained):
    with pytest.raises(ModelError):
        margin.figures(byte, trained["tcode"], offset_mv=math.nan)
    with pytest.raises(ModelError):
        margin.figures(byte, 32)
    with pytest.raises(ModelError):
        search.deskew_list([16] * 7)


def test_lane_changes_match_the_lane_windows_when_the_delay_is_short(byte, trained):
    bit = byte.bit(byte.VICTIM)
    edges = byte.edges(byte.VICTIM, trained["deskew"][byte.VICTIM], trained["trim"])
    trip = blocks.trip_mv(byte.params, trained["tcode"])
    found = margin.lane_changes(bit, trip, edges)
    windowed, _ = bit.times(trip, trip, edges, windows="lane")
    assert np.array_equal(np.isnan(found), np.isnan(windowed))
    assert np.allclose(found[bit.change], windowed[bit.change])


def test_lane_changes_take_the_first_held_crossing_in_the_window(byte, trained):
    bit = byte.bit(byte.VICTIM)
    edges = byte.edges(byte.VICTIM, trained["deskew"][byte.VICTIM], trained["trim"])
    trip = blocks.trip_mv(byte.params, trained["tcode"])
    own, _ = bit.times(trip, trip, edges, windows="bit")
    # a slice one UI late puts each change's own crossing before the window, so the lane reads
    # the next bit's change where there is one and finds nothing where there is not
    late = edges + 125.0
    rows = np.nonzero(bit.change[:-1] & bit.change[1:])[0]
    lonely = np.nonzero(bit.change[:-1] & ~bit.change[1:])[0]
    assert rows.size and lonely.size
    with pytest.raises(ModelError, match=f"bit {bit.index[lonely[0]]}"):
        margin.lane_changes(bit, trip, late)
    shifted = edges.copy()
    shifted[rows[0]] += 125.0
    found = margin.lane_changes(bit, trip, shifted)
    next_held = bit.crossing[rows[0] + 1] + edges[rows[0] + 1] + own[rows[0] + 1]
    assert found[rows[0]] == pytest.approx(next_held - bit.crossing[rows[0]] - shifted[rows[0]])
