import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, front_end, search, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
STEP = 0.5
VDDQ = 0.7

# One zero and one pole: 8.0 dB at 4 GHz
ZERO_GHZ = 1.5
POLE_GHZ = 7.5
CTLE = {"dc_gain": 1.0, "zeros_ghz": [ZERO_GHZ], "poles_ghz": [POLE_GHZ], "gain_4ghz_db": 8.0}
STRAIGHT = {"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}
CODES = [STRAIGHT,
         {"dc_gain": 1.0, "zeros_ghz": [2.5], "poles_ghz": [7.5], "gain_4ghz_db": 4.3},
         {"dc_gain": 1.0, "zeros_ghz": [2.0], "poles_ghz": [7.5], "gain_4ghz_db": 6.0},
         CTLE]


def log_grid(points=120):
    return np.logspace(7, math.log10(20e9), points)


def entry_with(dc_gain=1.0, zeros=(), poles=()):
    return {"dc_gain": dc_gain, "zeros_ghz": list(zeros), "poles_ghz": list(poles), "gain_4ghz_db": 0.0}


# Fit

@pytest.mark.parametrize("zeros, poles", [([ZERO_GHZ], [POLE_GHZ]), ([ZERO_GHZ], [POLE_GHZ, 12.0])])
def test_fit_recovers_a_known_transfer(zeros, poles):
    frequency = log_grid()
    known = entry_with(0.97, zeros, poles)
    found = front_end.fit(frequency, front_end.transfer(known, frequency), len(zeros), len(poles))
    assert found["dc_gain"] == pytest.approx(0.97, rel=0.05)
    assert found["zeros_ghz"] == pytest.approx(zeros, rel=0.05)
    assert found["poles_ghz"] == pytest.approx(poles, rel=0.05)


def test_fit_of_a_lone_gain():
    frequency = log_grid()
    found = front_end.fit(frequency, np.full(frequency.shape, 0.95 + 0j), 0, 0)
    assert found == {"dc_gain": pytest.approx(0.95), "zeros_ghz": [], "poles_ghz": []}


def test_transfer_at_known_points():
    assert front_end.transfer(CTLE, 0.0) == pytest.approx(1.0)
    ratio_zero, ratio_pole = 4.0 / ZERO_GHZ, 4.0 / POLE_GHZ
    expected = 10 * math.log10((1 + ratio_zero ** 2) / (1 + ratio_pole ** 2))
    assert front_end.gain_db(CTLE) == pytest.approx(expected)
    assert expected == pytest.approx(8.0, abs=0.05)
    assert front_end.transfer(STRAIGHT, [1e9, 4e9]) == pytest.approx([1.0, 1.0])


def garbled_responses():
    frequency = log_grid()
    response = front_end.transfer(CTLE, frequency)
    with_nan = response.copy()
    with_nan[40] = complex(math.nan, 0)
    with_inf = frequency.copy()
    with_inf[3] = math.inf
    # a second pole at 3 GHz that a one-pole fit cannot follow
    steep = front_end.transfer(entry_with(1.0, [ZERO_GHZ], [POLE_GHZ, 3.0]), frequency)
    low_only = np.logspace(7, math.log10(8e9), 120)
    return [
        ("finite", (frequency, with_nan, 1, 1)),
        ("finite", (with_inf, response, 1, 1)),
        ("one length", (frequency[:-1], response, 1, 1)),
        ("too few", (frequency[::20], response[::20], 1, 1)),
        ("misses", (frequency, steep, 1, 1)),
        ("spans", (low_only, front_end.transfer(CTLE, low_only), 1, 1)),
        ("poles", (frequency, response, 2, 1)),
        ("whole number", (frequency, response, 1.5, 2)),
        ("positive", (-frequency, response, 1, 1)),
    ]


@pytest.mark.parametrize("message, arguments", garbled_responses())
def test_garbled_fit_fails(message, arguments):
    with pytest.raises(ModelError, match=message):
        front_end.fit(*arguments)


# Rational fit with complex pairs

RINGING = {"dc_gain": 1.0, "zeros_ghz": [0.09, 0.6], "poles_ghz": [0.085, 1.35],
           "zero_pairs_ghz": [[22.0, 0.85]], "pole_pairs_ghz": [[14.0, 0.8]], "gain_4ghz_db": 0.0}


def test_pair_transfer_at_its_natural_frequency():
    pair = {"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "zero_pairs_ghz": [],
            "pole_pairs_ghz": [[10.0, 2.0]], "gain_4ghz_db": 0.0}
    # at f0 the factor is j / q
    assert front_end.transfer(pair, 10e9) == pytest.approx(1 / (1j / 2.0))
    assert front_end.transfer(pair, 0.0) == pytest.approx(1.0)


def test_rational_fit_recovers_real_roots_and_pairs():
    frequency = np.logspace(7, math.log10(40e9), 200)
    found = front_end.fit_rational(frequency, front_end.transfer(RINGING, frequency), 4, 4)
    assert found["dc_gain"] == pytest.approx(1.0, rel=1e-3)
    assert found["zeros_ghz"] == pytest.approx(RINGING["zeros_ghz"], rel=0.05)
    assert found["poles_ghz"] == pytest.approx(RINGING["poles_ghz"], rel=0.05)
    assert np.ravel(found["zero_pairs_ghz"]) == pytest.approx(np.ravel(RINGING["zero_pairs_ghz"]), rel=0.05)
    assert np.ravel(found["pole_pairs_ghz"]) == pytest.approx(np.ravel(RINGING["pole_pairs_ghz"]), rel=0.05)


def test_rational_fit_of_too_low_an_order_misses():
    frequency = np.logspace(7, math.log10(40e9), 200)
    with pytest.raises(ModelError, match="misses"):
        front_end.fit_rational(frequency, front_end.transfer(RINGING, frequency), 1, 1)


def test_rational_fit_refuses_a_right_half_plane_root():
    frequency = np.logspace(7, math.log10(40e9), 200)
    # 1 - j f / 2 GHz: a zero in the right half-plane
    with pytest.raises(ModelError, match="right half-plane"):
        front_end.fit_rational(frequency, (1 - 1j * frequency / 2e9) / (1 + 1j * frequency / 8e9), 1, 1)


@pytest.mark.parametrize("message, arguments", garbled_responses()[:4] + garbled_responses()[5:])
def test_garbled_rational_fit_fails(message, arguments):
    with pytest.raises(ModelError, match=message.replace("poles", "pole order").replace("whole number", "whole number")):
        front_end.fit_rational(*arguments)


@pytest.mark.parametrize("pairs, message", [([[10.0]], "f0_ghz, q"), ([[10.0, -1.0]], "positive"),
                                            ("10", "list"), ([[10.0, "q"]], "number")])
def test_garbled_pairs_fail(pairs, message):
    entry = {**CTLE, "pole_pairs_ghz": pairs}
    with pytest.raises(ModelError, match=message):
        front_end.check_code(entry)


def test_zero_order_above_pole_order_fails():
    entry = {**CTLE, "zero_pairs_ghz": [[20.0, 1.0]]}
    with pytest.raises(ModelError, match="order"):
        front_end.check_code(entry)


def test_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(front_end, "FIT_EVALUATIONS", 1)
    frequency = log_grid()
    with pytest.raises(ModelError, match="did not converge"):
        front_end.fit(frequency, front_end.transfer(CTLE, frequency), 1, 1)


# Equalising a waveform

def ramp_response(time, start, edge, zero_ghz, pole_ghz):
    """Analytic response of (1 + s/wz) / (1 + s/wp) to a 0 to 1 ramp over edge from start (ps)."""
    wz, wp = 2 * math.pi * zero_ghz / 1e3, 2 * math.pi * pole_ghz / 1e3
    lead = 1 - wp / wz

    def integral(t):
        t = np.clip(t, 0, None)
        return t - lead * (1 - np.exp(-wp * t)) / wp

    return (integral(time - start) - integral(time - start - edge)) / edge


def test_step_through_a_known_transfer_matches_the_analytic_response():
    time = np.arange(0, 4000 + STEP / 2, STEP)
    ramp = np.clip((time - 500) / 25, 0, 1)
    wave = VDDQ - 0.2 * ramp
    found = front_end.equalise(time, wave, CTLE, VDDQ)
    expected = VDDQ - 0.2 * ramp_response(time, 500, 25, ZERO_GHZ, POLE_GHZ)
    # within 0.1 mV, the error left at the ramp's corners by the transform's band
    assert np.max(np.abs(found - expected)) < 1e-4
    # the boost shows: the step overshoots by about (wp / wz - 1) of the step
    assert VDDQ - found.min() > 0.2 * 2.5


def test_unit_dc_gain_leaves_a_static_level():
    time = np.arange(0, 6000 + STEP / 2, STEP)
    idle = np.full(time.shape, VDDQ)
    assert np.array_equal(front_end.equalise(time, idle, CTLE, VDDQ), idle)
    wave = VDDQ - 0.25 * np.clip((time - 300) / 25, 0, 1)
    found = front_end.equalise(time, wave, CTLE, VDDQ)
    assert np.max(np.abs(found[time > 3000] - 0.45)) < 1e-9
    assert np.array_equal(front_end.equalise(time, wave, STRAIGHT, VDDQ), wave)


def test_the_response_does_not_wrap():
    # the wave ends low and a slow pole answers for ns, yet its start stays at the idle level
    time = np.arange(0, 2000 + STEP / 2, STEP)
    wave = VDDQ - 0.25 * np.clip((time - 1900) / 25, 0, 1)
    slow = entry_with(1.0, [0.5], [1.0])
    found = front_end.equalise(time, wave, slow, VDDQ)
    assert np.max(np.abs(found[time < 1800] - VDDQ)) < 1e-9
    assert found[-1] < 0.45 - 0.05


@pytest.mark.parametrize("time, wave, message", [
    (np.array([0.0, 0.5, 1.5, 2.0]), np.full(4, VDDQ), "uniform"),
    (np.arange(4) * STEP, np.full(3, VDDQ), "one length"),
    (np.arange(4) * STEP, np.array([VDDQ, VDDQ, math.nan, VDDQ]), "finite"),
    (np.arange(4) * STEP, np.full(4, 0.45), "off the reference"),
])
def test_garbled_waveform_fails(time, wave, message):
    with pytest.raises(ModelError, match=message):
        front_end.equalise(time, wave, CTLE, VDDQ)


def synthetic_waves():
    """A pin that steps down and back, and strobes that toggle, all from the idle level."""
    pattern = waveform.lane_pattern(np.array([0, 0, 1, 1], dtype=np.int8), neighbours={})
    time = np.arange(0, 4000 + STEP / 2, STEP)
    pin = VDDQ - 0.2 * np.clip((time - 800) / 25, 0, 1) + 0.2 * np.clip((time - 1300) / 25, 0, 1)
    strobe_t = VDDQ - 0.06 * (np.sin(2 * math.pi * time / 250) > 0) * (time > 500)
    strobe_c = VDDQ - 0.06 * (np.sin(2 * math.pi * time / 250) < 0) * (time > 500)
    return waveform.Waves(time, VDDQ, pin, pin, strobe_t, strobe_c, strobe_t, strobe_c, strobe_t, strobe_c,
                          pattern, 8)


@pytest.mark.parametrize("skew", [0.0, 12.5])
def test_comparator_inputs_equalise_the_pin_alone(skew):
    wave = synthetic_waves()
    plain_a, plain_b = waveform.comparator_inputs(wave, skew)
    boosted_a, boosted_b = waveform.comparator_inputs(wave, skew, CTLE)
    equalised = front_end.equalise(wave.time_ps, wave.dq_rx, CTLE, VDDQ)
    moved = 1e3 * (np.interp(wave.time_ps - skew, wave.time_ps, equalised, left=VDDQ)
                   - np.interp(wave.time_ps - skew, wave.time_ps, wave.dq_rx, left=VDDQ))
    # the strobes are the same in both, so each input moves by the pin's change alone
    assert np.allclose(boosted_a - plain_a, moved, atol=1e-6)
    assert np.allclose(boosted_b - plain_b, moved, atol=1e-6)
    assert np.max(np.abs(moved)) > 50


# The entry in the block parameters

@pytest.fixture
def tree():
    return {**json.loads(CASE.read_text()), "equaliser": {"codes": copy.deepcopy(CODES)}}


def test_entry_loads_as_floats(tree):
    tree["equaliser"]["codes"][2]["dc_gain"] = 1
    params = blocks.load(tree)
    assert params["equaliser"]["codes"][2]["dc_gain"] == 1.0
    assert isinstance(params["equaliser"]["codes"][2]["dc_gain"], float)
    assert front_end.entry(params, 3) == {**CTLE, "zero_pairs_ghz": [], "pole_pairs_ghz": []}


def garble(tree, where, value):
    broken = copy.deepcopy(tree)
    node = broken
    *path, last = where
    for key in path:
        node = node[key]
    if value is None:
        del node[last]
    else:
        node[last] = value
    return broken


@pytest.mark.parametrize("where, value, message", [
    (("equaliser",), None, "equaliser is missing"),
    (("equaliser", "codes"), CODES[:3], "4 boost codes"),
    (("equaliser", "codes"), "CODES", "4 boost codes"),
    (("equaliser", "codes", 1), "code 1", "must be a dict"),
    (("equaliser", "codes", 2, "dc_gain"), "1.0", r"codes\[2\].dc_gain must be a number"),
    (("equaliser", "codes", 2, "dc_gain"), -1.0, r"codes\[2\].dc_gain must be positive"),
    (("equaliser", "codes", 3, "poles_ghz"), [-7.5], r"codes\[3\].poles_ghz\[0\] must be positive"),
    (("equaliser", "codes", 3, "zeros_ghz"), [0.0], r"codes\[3\].zeros_ghz\[0\] must be positive"),
    (("equaliser", "codes", 3, "zeros_ghz"), 1.5, "must be a list"),
    (("equaliser", "codes", 3, "poles_ghz"), [], r"codes\[3\] has zeros of order 1 but poles of order 0"),
    (("equaliser", "codes", 0, "gain_4ghz_db"), None, r"codes\[0\].gain_4ghz_db is missing"),
    (("equaliser", "codes", 1, "poles_ghz"), [True], "must be a number"),
    (("equaliser", "codes", 1, "zeros_ghz"), [math.nan], "not finite"),
])
def test_garbled_equaliser_fails(tree, where, value, message):
    with pytest.raises(ModelError, match=message):
        blocks.load(garble(tree, where, value))


def test_case_from_before_the_equaliser_fails():
    with pytest.raises(ModelError, match="equaliser is missing"):
        blocks.load(CASE)


@pytest.mark.parametrize("boost", [4, -1, 1.5, True, "1", None])
def test_boost_codes_are_checked(tree, boost):
    with pytest.raises(ModelError, match="boost code"):
        front_end.entry(blocks.load(tree), boost)


# Boost codes of a byte

@pytest.fixture(scope="module")
def byte():
    tree = {**json.loads(CASE.read_text()), "equaliser": {"codes": copy.deepcopy(CODES)}}
    return timing.Byte(blocks.load(tree), 8, boost=0)


def test_byte_at_another_boost_shares_its_waves(byte):
    boosted = byte.at_boost(3)
    assert boosted.wave is byte.wave and boosted.crossings is byte.crossings
    assert (byte.boost, boosted.boost) == (0, 3)
    plain, _ = waveform.comparator_inputs(byte.wave)
    assert np.array_equal(byte.bit(1).wave_inputs[0], plain)
    expected, _ = waveform.comparator_inputs(byte.wave, 0.0, CTLE)
    assert np.array_equal(boosted.bit(1).wave_inputs[0], expected)
    assert not np.allclose(expected, plain)
    assert byte.bit(1) is not boosted.bit(1)
    with pytest.raises(ModelError, match="boost code"):
        byte.at_boost(4)


def test_byte_without_a_boost_code_fails(byte):
    with pytest.raises(TypeError):
        timing.Byte(byte.params, 8)
    with pytest.raises(ModelError, match="boost code"):
        timing.Byte(byte.params, 8, boost=7)


def test_byte_window_is_the_least_gap_at_the_centred_codes(byte):
    centred = search.centre(byte)
    trip = blocks.trip_mv(byte.params, centred["tcode"])
    gaps = []
    for lane_bit in range(byte.BITS):
        edges = byte.edges(lane_bit, centred["deskew"][lane_bit], centred["trim"])
        gaps.append(timing.gap(*byte.bit(lane_bit).times(trip, trip, edges))["gap_ps"])
    assert search.byte_window(byte, centred) == pytest.approx(min(gaps))


WIDTHS = {"a": 31.0, "b": 44.5, "c": 38.0, "d": 44.5}


def choose(order, widths=WIDTHS):
    codes = dict(zip("abcd", range(4)))
    bytes_by_code = {codes[name]: name for name in order}
    centred = {code: None for code in bytes_by_code}
    return search.best_boost(bytes_by_code, centred, window=lambda found, _: widths[found])


@pytest.mark.parametrize("order", ["abcd", "dcba", "cabd"])
def test_best_boost_takes_the_widest_window_in_any_order(order):
    best, windows = choose(order)
    # b and d tie at 44.5 ps, so the lower code wins
    assert best == 1
    assert windows == {0: 31.0, 1: 44.5, 2: 38.0, 3: 44.5}
    assert list(windows) == [0, 1, 2, 3]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_best_boost_of_two_unequal_windows(order):
    assert choose(order)[0] == 1
    assert choose(order, {"a": 12.0, "b": -math.inf})[0] == 0


def test_best_boost_fails_on_garbled_input():
    with pytest.raises(ModelError, match="not a number"):
        choose("ab", {"a": 12.0, "b": math.nan})
    with pytest.raises(ModelError, match="boost code"):
        search.best_boost({5: "a"}, {5: None}, window=lambda found, _: 1.0)
    with pytest.raises(ModelError):
        search.best_boost({}, {})
    with pytest.raises(ModelError, match="no centred codes"):
        search.best_boost({0: "a", 1: "b"}, {0: None}, window=lambda found, _: 1.0)
