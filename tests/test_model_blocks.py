import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}


@pytest.fixture
def tree():
    return {**json.loads(CASE.read_text()), "equaliser": BEFORE_EQUALISER}


def test_test_set_loads(tree, tmp_path):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(tree))
    params = blocks.load(path)
    assert params["comparator"]["trip_mv"][16] == pytest.approx(-39.7)
    assert params["source"].startswith("test input")
    assert blocks.load(tree) == params


def test_missing_key_fails(tree):
    broken = copy.deepcopy(tree)
    del broken["comparator"]["lowpass_ps"]
    with pytest.raises(ModelError, match="comparator.lowpass_ps is missing"):
        blocks.load(broken)
    with pytest.raises(ModelError, match="steering is missing"):
        blocks.load({key: value for key, value in tree.items() if key != "steering"})


def test_nan_fails(tree):
    broken = copy.deepcopy(tree)
    broken["steering"]["break_ps"] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        blocks.load(broken)
    tree["comparator"]["trip_mv"][3] = float("nan")
    with pytest.raises(ModelError, match=r"trip_mv\[3\]"):
        blocks.load(tree)


def test_wrong_table_lengths_fail(tree):
    broken = copy.deepcopy(tree)
    broken["comparator"]["trip_mv"] = broken["comparator"]["trip_mv"][:31]
    with pytest.raises(ModelError, match="32 numbers"):
        blocks.load(broken)
    tree["strobe_path"]["gate_fine_ps"].append(600.0)
    with pytest.raises(ModelError, match="8 numbers"):
        blocks.load(tree)


def test_garbled_values_fail(tree, tmp_path):
    broken = copy.deepcopy(tree)
    broken["vdd"] = "0.7"
    with pytest.raises(ModelError):
        blocks.load(broken)
    broken = copy.deepcopy(tree)
    broken["series_ohm"] = 60.0
    with pytest.raises(ModelError, match="series_ohm"):
        blocks.load(broken)
    path = tmp_path / "cut.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(ModelError):
        blocks.load(path)
    with pytest.raises(ModelError):
        blocks.load(tmp_path / "absent.json")


def test_codes_are_checked(tree):
    params = blocks.load(tree)
    for bad in (32, -1, 2.5, math.nan, True, "3"):
        with pytest.raises(ModelError):
            blocks.trip_mv(params, bad)
    assert blocks.trip_mv(params, 31) == params["comparator"]["trip_mv"][31]


def test_strobe_path_and_trim(tree):
    params = blocks.load(tree)
    rising = blocks.strobe_path_ps(params, 16, True)
    assert rising == pytest.approx(21.6 + 16.9 + 20.0 + 163.7)
    # one trim step each way moves rising and falling sl edges apart by 2 * 1.3 ps
    assert blocks.strobe_path_ps(params, 16, True, trim=17) - rising == pytest.approx(1.3)
    falling = blocks.strobe_path_ps(params, 16, False)
    assert blocks.strobe_path_ps(params, 16, False, trim=17) - falling == pytest.approx(-1.3)
    assert blocks.residual_trim_ps(params) == pytest.approx(0.65)


def test_gate_delay_anchored_at_code_zero(tree):
    tree["strobe_path"]["gate_fine_ps"] = [62.0 * fine for fine in range(8)]
    params = blocks.load(tree)
    assert blocks.gate_delay_ps(params, 0) == pytest.approx(148.7)
    assert blocks.gate_delay_ps(params, 3) == pytest.approx(148.7 + 186.0)


def test_with_changes_rejects_unknown_keys(tree):
    params = blocks.load(tree)
    slower = blocks.with_changes(params, **{"comparator.lowpass_ps": 100.0})
    assert slower["comparator"]["lowpass_ps"] == 100.0
    assert params["comparator"]["lowpass_ps"] == pytest.approx(69.4)
    with pytest.raises(ModelError):
        blocks.with_changes(params, **{"comparator.low_pass": 100.0})
    with pytest.raises(ModelError):
        blocks.with_changes(params, **{"comparator.lowpass_ps": -1.0})


SLEW = {"fall": {"slope_mv_per_ps": [1.0, 4.0], "delay_ps": [150.0, 130.0], "leave_ps": [135.0, 115.0]},
        "rise": {"slope_mv_per_ps": [1.0, 4.0], "delay_ps": [140.0, 120.0], "leave_ps": [125.0, 105.0]}}


def test_departure_delays_prefer_the_leave_figures(tree):
    comparator = tree["comparator"]
    assert blocks.departure_delays(blocks.load(tree)) == (comparator["delay_rise_ps"], comparator["delay_fall_ps"])
    comparator.update(leave_rise_ps=100.0, leave_fall_ps=110.0)
    assert blocks.departure_delays(blocks.load(tree)) == (100.0, 110.0)
    del comparator["leave_fall_ps"]
    with pytest.raises(ModelError, match="without its other edge"):
        blocks.load(tree)
    comparator["leave_fall_ps"] = -1.0
    with pytest.raises(ModelError):
        blocks.load(tree)


def test_slew_table_checks(tree):
    assert blocks.slew_table(blocks.load(tree)) is None
    tree["comparator"]["slew"] = copy.deepcopy(SLEW)
    table = blocks.slew_table(blocks.load(tree))
    assert list(table["rise"][1]) == [140.0, 120.0]
    for sense, key, value in (("fall", "slope_mv_per_ps", [4.0, 1.0]), ("rise", "delay_ps", [140.0]),
                              ("rise", "leave_ps", [125.0, "x"]), ("fall", "delay_ps", [150.0, 0.0]),
                              ("fall", "slope_mv_per_ps", [0.0, 4.0])):
        broken = copy.deepcopy(tree)
        broken["comparator"]["slew"][sense][key] = value
        with pytest.raises(ModelError):
            blocks.load(broken)
    broken = copy.deepcopy(tree)
    del broken["comparator"]["slew"]["rise"]
    with pytest.raises(ModelError, match="rise"):
        blocks.load(broken)


def test_delay_at_slope_is_log_linear_and_held_at_the_ends():
    slopes, values = [1.0, 4.0], [140.0, 120.0]
    found = blocks.at_slope(slopes, values, [2.0, -2.0, 0.5, 8.0, math.nan])
    assert found == pytest.approx([130.0, 130.0, 140.0, 120.0, 140.0])
