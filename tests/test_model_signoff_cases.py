import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, margin, patterns, timing  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The model is deterministic, so these only allow for rounding between NumPy builds; any change
# of the model's own behaviour moves a figure by more
TIME_PS = 0.2
OFFSET_MV = 0.1
# The files were cut before the equaliser, so their pin passes straight through at every boost
# code, which keeps these figures as they were
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}

# Figures of the model at the sign-off block parameters and the codes trained on them, from
# model.margin.figures with model.patterns.search and the worst offset of each file's draw
EXPECTED = {
    "tt": {"codes": (15, 14, 16), "prbs7_gap_ps": 51.707, "gap_ps": 38.958,
           "sides_ps": (1.898, 4.638), "prbs7_sides_ps": (6.475, 13.492), "prbs7_closing_mv": 33.365,
           "directed_wrong": []},
    "ss": {"codes": (24, 14, 16), "prbs7_gap_ps": 32.512, "gap_ps": -math.inf,
           "sides_ps": (-math.inf, -20.914), "prbs7_sides_ps": (-math.inf, 1.876), "prbs7_closing_mv": 12.819,
           "directed_wrong": [60], "directed_departure_ps": {60: 23.326}},
    "ff": {"codes": (11, 16, 16), "prbs7_gap_ps": 54.451, "gap_ps": 51.225,
           "sides_ps": (6.991, 16.245), "prbs7_sides_ps": (9.486, 17.143), "prbs7_closing_mv": 37.041,
           "directed_wrong": []},
}

_models = {}


def model(corner):
    if corner not in _models:
        tree = json.loads((CASES / f"signoff_blocks_{corner}.json").read_text())
        byte = timing.Byte(blocks.load({**tree, "equaliser": BEFORE_EQUALISER}), 8, boost=0)
        _models[corner] = byte, patterns.search(byte)
    return _models[corner]


def close(found, expected, tolerance):
    if math.isinf(expected):
        return found == expected
    return abs(found - expected) <= tolerance


@pytest.mark.parametrize("corner", sorted(EXPECTED))
def test_gap_and_slice_sides(corner):
    byte, searched = model(corner)
    expected = EXPECTED[corner]
    tcode, deskew, trim = expected["codes"]
    found = margin.figures(byte, tcode, deskew, trim, searched=searched)
    assert close(found["prbs7_gap_ps"], expected["prbs7_gap_ps"], TIME_PS)
    assert close(found["gap_ps"], expected["gap_ps"], TIME_PS)
    sides = (found["margin_change_side_ps"], found["margin_departure_side_ps"])
    assert all(close(side, want, TIME_PS) for side, want in zip(sides, expected["sides_ps"])), sides
    prbs7 = margin.slice_sides(byte, byte.VICTIM, tcode, deskew, trim, byte.params["offset"]["worst_mv"])
    assert all(close(side, want, TIME_PS) for side, want in zip(prbs7, expected["prbs7_sides_ps"])), prbs7


@pytest.mark.parametrize("corner", sorted(EXPECTED))
def test_offset_that_closes_the_prbs7_gap(corner):
    byte, _ = model(corner)
    tcode, deskew, trim = EXPECTED[corner]["codes"]
    closing = margin.closing_offset(byte, tcode, deskew, trim)
    assert closing == pytest.approx(EXPECTED[corner]["prbs7_closing_mv"], abs=OFFSET_MV)
    below = margin.offset_gap(byte, byte.VICTIM, tcode, deskew, trim, closing - OFFSET_MV)
    above = margin.offset_gap(byte, byte.VICTIM, tcode, deskew, trim, closing + OFFSET_MV)
    assert below["gap_ps"] > 0 >= above["gap_ps"]


def test_searched_patterns_close_the_gap_at_ss():
    # the bit after a lone 0 that follows eleven 1s is never answered at tcode 24, so no offset
    # is needed to close the gap, and the earliest departure is the second bit of a 00 pulse
    # after fourteen 1s
    byte, searched = model("ss")
    tcode, deskew, trim = EXPECTED["ss"]["codes"]
    found = margin.figures(byte, tcode, deskew, trim, searched=searched)
    change, departure = found["worst_change_pattern"], found["worst_departure_pattern"]
    assert (change.value, change.width, change.run) == (0, 1, 11)
    assert found["worst_change_bit"].endswith("bit +1")
    assert (departure.value, departure.width, departure.run) == (0, 2, 14)
    assert found["worst_departure_bit"].endswith("bit +1")
    assert margin.closing_offset(byte, tcode, deskew, trim, searched, halvings=1) == 0.0


@pytest.mark.parametrize("corner", sorted(EXPECTED))
def test_directed_burst_verdicts(corner):
    byte, searched = model(corner)
    tcode, deskew, trim = EXPECTED[corner]["codes"]
    found = patterns.directed(searched, tcode, deskew, trim)
    assert len(found.data) == 128
    assert all(len(found.neighbours[pin]) == 128 for pin in patterns.COUPLED)
    kinds = {(candidate.value, candidate.width) for candidate, _ in found.placed}
    assert kinds == {(0, 1), (0, 2), (1, 1), (1, 2)}
    verdicts = patterns.directed_verdicts(byte, found, tcode, deskew, trim)
    assert list(np.flatnonzero(~verdicts["right"])) == EXPECTED[corner]["directed_wrong"]
    for bit, departure in EXPECTED[corner].get("directed_departure_ps", {}).items():
        assert verdicts["departure_ps"][bit] == pytest.approx(departure, abs=TIME_PS)
