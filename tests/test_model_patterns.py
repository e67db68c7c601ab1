import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, burst, margin, patterns, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}
UI = 125.0
STEP = 0.5
TAIL = 800.0
TAU = 100.0
SWING = 100.0
# Just below the middle, so that every change crosses within 75 ps and no window opens on an
# input already across
TRIP = -1.0
OPENING_PS = 75.0
STROBE_SWING = 0.2
# strobe crossings fall in the middle of the 25 ps driver ramps
CROSSING_LAG = 12.5


@pytest.fixture(scope="module")
def params():
    return blocks.load({**json.loads(CASE.read_text()), "equaliser": BEFORE_EQUALISER})


def single_pole(params):
    """A channel of one pole (TAU) from the victim's driver to the comparator input, which swings
    +-SWING/2 mV; the strobes cross on each UI boundary plus CROSSING_LAG and reach the
    comparators as a flat reference. The neighbours do not couple."""
    vddq = params["vdd"]
    reference = vddq - 0.3

    def make(pattern):
        controls = pattern.controls
        count = len(controls["dq1"])
        points = int(round((count * UI + TAIL) / STEP)) + 1
        time = np.arange(points) * STEP
        level = 1.0 - controls["dq1"][np.minimum((time // UI).astype(int), count - 1)]
        # held between samples, so the filter is exact on the grid
        held = np.concatenate([level[:1], level[:-1]])
        decay = math.exp(-STEP / TAU)
        pin, _ = lfilter([1 - decay], [1, -decay], held, zi=[decay * held[0]])
        dq = reference + SWING * (pin - 0.5) / 1e3
        strobe_t = vddq - STROBE_SWING * waveform.conductance(controls["st"], points, STEP, 1.0)
        strobe_c = vddq - STROBE_SWING * waveform.conductance(controls["sc"], points, STEP, 1.0)
        flat = np.full(points, reference)
        return waveform.Waves(time, vddq, dq, dq, strobe_t, strobe_c, strobe_t, strobe_c, flat, flat,
                              pattern, 8)

    return make


def by_hand(params, pattern, rows, trip, code=16, trim=16):
    """Change and departure of stream rows on the single pole, from the input at each UI
    boundary, y(n+1) = a y(n) + (1 - a) u(n) with a = exp(-UI / TAU), and the exponential inside
    the UI."""
    target = SWING * (0.5 - pattern.controls["dq1"].astype(float))
    decay = math.exp(-UI / TAU)
    start = np.empty(len(target) + 1)
    start[0] = target[0]
    for index, value in enumerate(target):
        start[index + 1] = decay * start[index] + (1 - decay) * value

    def reaches(ui, level):
        """ps after UI ui starts until the input reaches level, inf if it never does."""
        ratio = (start[ui] - target[ui]) / (level - target[ui])
        return TAU * math.log(ratio) if ratio > 1 else math.inf

    def opening(ui):
        """The input where a change's window opens, inside the UI before."""
        return target[ui - 1] + (start[ui - 1] - target[ui - 1]) * math.exp(-OPENING_PS / TAU)

    stream = pattern.stream
    tg = params["steering"]["tg_delay_ps"]
    comparator = params["comparator"]
    leave_rise, leave_fall = blocks.departure_delays(params)
    changes, departures = [], []
    for row in rows:
        ui = pattern.first_toggle + row
        edge = blocks.strobe_path_ps(params, code, row % 2 == 0, trim)
        value = int(stream[row])
        if value != stream[row - 1]:
            crossing = reaches(ui, trip)
            assert crossing < OPENING_PS
            assert (opening(ui) - trip) * (1 if value else -1) < 0
            delay = comparator["delay_rise_ps"] if value else comparator["delay_fall_ps"]
            changes.append(crossing - CROSSING_LAG + delay + tg - edge)
            departures.append(math.nan)
            continue
        changes.append(math.nan)
        level = trip + comparator["departure_mv"] if value else trip - comparator["departure_mv"]
        entry = reaches(ui + 1, level) if row + 1 < len(stream) and stream[row + 1] != value else math.inf
        leave = leave_fall if value else leave_rise
        departures.append(min(UI + entry - CROSSING_LAG + leave + tg - edge, UI + tg))
    return np.array(changes), np.array(departures)


@pytest.fixture(scope="module")
def searched(params):
    return patterns.Search(params, single_pole(params), boost=0)


def test_settling_time_of_a_single_pole(searched):
    # 1 % of the swing is left TAU ln 100 after the step, whose 50 % point is TAU ln 2 after it
    assert searched.settling_ui == math.ceil(TAU * math.log(50) / UI) == 4
    assert searched.longest_run == 4
    assert len(searched.candidates) == 2 * 2 * 4 * 2 * 3


def test_search_finds_the_worst_change_and_departure_by_hand(params, searched):
    change, departure = searched.times(1, TRIP, TRIP, 16, 16)
    hand_change, hand_departure = [], []
    for found in searched.bursts:
        rows, _ = found.rows()
        one_change, one_departure = by_hand(params, found.pattern, rows, TRIP)
        hand_change.append(one_change)
        hand_departure.append(one_departure)
    hand_change = np.concatenate(hand_change)
    hand_departure = np.concatenate(hand_departure)
    assert np.array_equal(np.isnan(change), np.isnan(hand_change))
    assert np.nanmax(np.abs(change - hand_change)) < 0.05
    assert np.nanmax(np.abs(departure - hand_departure)) < 0.05

    # a trip below the middle and the slower falling delay make a fall the latest change,
    # and a two-UI pulse of 0s climbs back past the trip soonest; both after the longest run,
    # on the parity whose edge is earlier for the change and later for the departure
    latest, earliest = searched.worst(change, departure)
    assert searched.owners[int(np.nanargmax(hand_change))] == latest
    assert searched.owners[int(np.nanargmin(hand_departure))] == earliest
    assert (latest.value, latest.run) == (0, 4)
    assert (earliest.value, earliest.width, earliest.run) == (0, 2, 4)
    rising = blocks.strobe_path_ps(params, 16, True)
    falling = blocks.strobe_path_ps(params, 16, False)
    assert latest.parity == (0 if rising < falling else 1)
    # the pulse's second bit, the one that departs, has the other parity
    assert earliest.parity == (0 if rising < falling else 1)

    # the slowest fall from a settled level, worked from the exponential alone
    fall = TAU * math.log(SWING / (SWING / 2 + TRIP))
    edge = min(rising, falling)
    settled = (fall - CROSSING_LAG + params["comparator"]["delay_fall_ps"] + params["steering"]["tg_delay_ps"]
               - edge)
    residual = math.exp(-4 * UI / TAU) * SWING
    assert np.nanmax(change) == pytest.approx(settled, abs=TAU * math.log(1 + residual / (SWING / 2 + TRIP)))


def test_every_candidate_is_placed_once_on_its_parity_and_comparator(searched):
    placed = []
    for found in searched.bursts:
        assert len(found.data) % 4 == 0 and len(found.data) <= patterns.BURST_BITS
        stream = np.concatenate([np.ones(patterns.PREAMBLE_BITS, dtype=int), found.data])
        choice = timing.steering_choice(stream)
        for candidate, at in found.placed:
            row = patterns.PREAMBLE_BITS + at
            assert row % 2 == candidate.parity
            assert choice[row - 1] == candidate.comparator
            assert list(found.data[at - candidate.run:at + candidate.width + 1]) == candidate.bits
            assert found.data[at - candidate.run - 1] == candidate.value
            placed.append(candidate)
    assert sorted(placed, key=lambda candidate: candidate.code) == sorted(searched.candidates,
                                                                         key=lambda candidate: candidate.code)
    assert {candidate.comparator for candidate in placed} == {0, 1}


def test_neighbour_modes_over_the_candidate():
    data = np.array([1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1], dtype=np.int8)
    for mode in patterns.NEIGHBOUR_MODES:
        found = patterns.neighbour_bits(data, [((3, 9), mode)])
        for pin, seed in zip(patterns.COUPLED, burst.NEIGHBOUR_SEEDS):
            random = burst.neighbour_data(seed, len(data))
            bits = found[pin]
            assert np.array_equal(bits[:3], random[:3]) and np.array_equal(bits[9:], random[9:])
            expected = {"static": np.full(6, random[2]), "same": data[3:9], "opposite": 1 - data[3:9]}[mode]
            assert np.array_equal(bits[3:9], expected)
    with pytest.raises(ModelError):
        patterns.neighbour_bits(data, [((3, 9), "sideways")])


def test_lane_pattern_takes_neighbour_bits_and_keeps_its_default():
    data = burst.prbs7(burst.DATA_BITS)
    default = waveform.lane_pattern(data)
    given = waveform.lane_pattern(data, neighbours={
        "dq0": burst.neighbour_data(burst.NEIGHBOUR_SEEDS[0]), "dq2": burst.NEIGHBOUR_SEEDS[1]})
    for pin in ("dq0", "dq1", "dq2", "st", "sc"):
        assert np.array_equal(default.controls[pin], given.controls[pin])
    with pytest.raises(ModelError):
        waveform.lane_pattern(data, neighbours={"dq0": np.ones(12, dtype=np.int8)})


def test_picked_rows_time_as_in_the_whole_burst(params):
    pattern = waveform.lane_pattern(burst.prbs7(burst.DATA_BITS))
    wave = single_pole(params)(pattern)
    whole = timing.LaneBit(params, wave, boost=0)
    rows = np.array([9, 10, 40, 41, 42, 100])
    picked = timing.LaneBit(params, wave, rows=rows, boost=0)
    for found, full in zip(picked.times(TRIP, TRIP, picked.edges()), whole.times(TRIP, TRIP, whole.edges())):
        assert np.array_equal(found, full[rows - timing.FIRST_DATA_BIT], equal_nan=True)
    assert np.array_equal(picked.connected, whole.connected[rows - timing.FIRST_DATA_BIT])
    with pytest.raises(ModelError):
        timing.LaneBit(params, wave, rows=np.array([3, 9]), boost=0)


def test_candidate_names_and_codes():
    candidate = patterns.Candidate(0, 1, 13, 1, "opposite")
    assert candidate.name == "lone 0 after 13x1 odd B opposite"
    assert candidate.code == 1013112
    assert patterns.Candidate(1, 2, 6, 0, "static").name == "pulse 11 after 6x0 even B static"


# Margin at the slice

class SinglePoleByte(timing.Byte):
    """A byte whose every DQ bit sees the single-pole channel."""

    def __init__(self, params, make_wave, pattern):
        self.params = params
        self.loss_db = 8
        self.boost = 0
        self.skews = [0.0] * self.BITS
        self.receiver_offset_mv = 0.0
        self.wave = make_wave(pattern)
        self.crossings = waveform.strobe_crossings(self.wave)
        self._bits = {}


@pytest.mark.parametrize("shift", [-4.0, 4.0])
def test_slice_sides_off_the_gap_centre(params, shift):
    pattern = waveform.lane_pattern(burst.prbs7(burst.DATA_BITS))
    rows = np.arange(timing.FIRST_DATA_BIT, len(pattern.stream))
    change, departure = by_hand(params, pattern, rows, TRIP)
    latest, earliest = np.nanmax(change), np.nanmin(departure)
    # one trip point at every code, so half a trip step adds no offset
    centre = (latest + earliest) / 2
    moved = blocks.with_changes(params, **{"comparator.trip_mv": [TRIP] * 32,
                                           "steering.break_ps": centre + shift})
    byte = SinglePoleByte(moved, single_pole(moved), pattern)
    half_step = margin.deskew_step_ps(moved, 16) / 2
    assert half_step == pytest.approx(1.35)
    change_side, departure_side = margin.slice_sides(byte, 1, 16, 16, 16, 0.0)
    assert change_side == pytest.approx(centre + shift - latest - half_step, abs=0.05)
    assert departure_side == pytest.approx(earliest - centre - shift - half_step, abs=0.05)
    smaller = min(change_side, departure_side)
    assert smaller == pytest.approx((earliest - latest) / 2 - 4 - half_step, abs=0.05)
    assert margin.margin_at_slice(moved, change_side, departure_side) == pytest.approx(
        smaller - 7.034 - 5 - blocks.residual_trim_ps(moved))


def test_steps_either_side_of_a_code(params):
    trips = params["comparator"]["trip_mv"]
    assert margin.trip_step_mv(params, 0) == pytest.approx(abs(trips[1] - trips[0]))
    assert margin.trip_step_mv(params, 31) == pytest.approx(abs(trips[31] - trips[30]))
    assert margin.trip_step_mv(params, 12) == pytest.approx(max(abs(trips[13] - trips[12]),
                                                                abs(trips[12] - trips[11])))
    path = params["strobe_path"]
    assert margin.deskew_step_ps(params, 31) == pytest.approx(max(
        path["deskew_rise_ps"][31] - path["deskew_rise_ps"][30],
        path["deskew_fall_ps"][31] - path["deskew_fall_ps"][30]))
