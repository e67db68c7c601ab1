import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from lane_measure import (MeasureError, check_log, count_errors, crossings, energy_per_bit,  # noqa: E402
                          fifo_entries, fifo_errors, half_periods, narrowest_half_period, nibble_bits, peak_to_peak, rclk_margins, read_raw,
                          slice_edges, smallest_gap, steering_choice, time_gap)

VDD = 0.7
UI = 125e-12


def write_raw(path, names, table, binary=True):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f" {index}\t{row[0]:.9e}")
            rows += [f"\t{value:.9e}" for value in row[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    table = np.array([[0.0, 0.1, -1e-3], [1e-12, 0.2, -2e-3], [2e-12, 0.65, -3e-3]])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(held)", "i(vbit)"], table, binary)
    waves = read_raw(path)
    assert np.allclose(waves["v(held)"], [0.1, 0.2, 0.65])
    assert np.allclose(waves["i(vbit)"], [-1e-3, -2e-3, -3e-3])


def test_raw_empty_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_truncated_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], np.zeros((10, 2)))
    path.write_bytes(path.read_bytes()[:-24])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nsomething else\n")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


def test_log_checks():
    check_log("Circuit: lane\nNo. of Data Rows : 100\n")
    with pytest.raises(MeasureError):
        check_log("")
    with pytest.raises(MeasureError):
        check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nrun simulation(s) aborted\n")
    with pytest.raises(MeasureError):
        check_log("Error: unknown subckt: xlane\n")
    with pytest.raises(MeasureError):
        check_log("Transient solution failed -\nNo. of Data Rows : 0\n")


def test_crossings_directions():
    time = np.linspace(0.1e-9, 0.9e-9, 8001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time)
    rising = crossings(time, wave, 0.35, +1)
    falling = crossings(time, wave, 0.35, -1)
    assert np.allclose(falling, [0.25e-9, 0.75e-9], atol=1e-14)
    assert np.allclose(rising, [0.5e-9], atol=1e-14)
    assert crossings(time, wave, 0.35).size == 3


def test_count_errors():
    assert count_errors([1, 0, 1, 1], [1, 0, 1, 1]) == 0
    assert count_errors([1, 1, 1, 0], [1, 0, 1, 1]) == 2
    with pytest.raises(MeasureError):
        count_errors([1, 0], [1, 0, 1])


def square(time, edges, start_high):
    wave = np.full(time.shape, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        wave[time >= edge] = VDD if level else 0.0
    return wave


def test_slice_edges_and_nibbles():
    time = np.arange(0, 6e-9, 1e-12)
    gate = np.where(time > 0.3e-9, VDD, 0.0)
    edge_times = 0.5e-9 + UI * np.arange(40)
    sl_copy = square(time, edge_times, False)
    edges = slice_edges(time, sl_copy, gate, VDD, 32)
    assert np.allclose(edges, edge_times[:32], atol=1.1e-12)

    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0] + [1] * 8)
    q = []
    for lane_bit in range(4):
        wave = np.zeros(time.shape)
        for nibble in range(6):
            update = edge_times[4 * nibble + 3] + 40e-12
            wave[time >= update] = VDD * bits[4 * nibble + lane_bit]
        q.append(wave)
    found = nibble_bits(time, q, edges, 4, VDD)
    assert list(found) == list(bits[:16])
    swapped = nibble_bits(time, q[::-1], edges, 4, VDD)
    assert list(swapped) != list(bits[:16])


def test_slice_edges_needs_one_gate_rise():
    time = np.arange(0, 2e-9, 1e-12)
    gate = square(time, [0.2e-9, 0.4e-9, 0.6e-9], False)
    sl_copy = square(time, 0.7e-9 + UI * np.arange(8), False)
    with pytest.raises(MeasureError):
        slice_edges(time, sl_copy, gate, VDD, 4)
    edges = slice_edges(time, sl_copy, gate, VDD, 4, after=0.5e-9)
    assert edges[0] == pytest.approx(0.7e-9, abs=1.1e-12)


def test_slice_edges_first_edge_rising():
    time = np.arange(0, 2e-9, 1e-12)
    gate = np.where(time > 0.3e-9, VDD, 0.0)
    sl_copy = square(time, 0.5e-9 + UI * np.arange(8), True)
    with pytest.raises(MeasureError):
        slice_edges(time, sl_copy, gate, VDD, 4)


def test_steering_choice():
    # idle high; a no-change swaps, a change keeps
    assert list(steering_choice([1, 0, 0, 1, 1])) == [1, 1, 0, 0, 1]


def gap_case(change_offsets, departure_offsets, tg_delay=5e-12):
    """Bits 1,0,0,1 repeated; changes at odd positions of the pattern, no-changes between."""
    pattern = [1, 0, 0, 1, 1, 0]
    bits = np.array(pattern * 3)
    time = np.arange(0, 4e-9, 0.5e-12)
    edges = 0.5e-9 + UI * np.arange(len(bits) + 2)
    choice = steering_choice(bits)
    change_index = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    still_index = [index for index in range(1, len(bits)) if bits[index] == bits[index - 1]]

    held = np.full(time.shape, VDD)
    outs = [np.full(time.shape, VDD), np.full(time.shape, VDD)]
    for count, index in enumerate(change_index):
        crossing = edges[index] + change_offsets[count % len(change_offsets)]
        level = VDD * bits[index]
        held[time >= crossing] = level
        for out in outs:
            out[time >= crossing - tg_delay] = level
    for count, index in enumerate(still_index):
        out = outs[choice[index - 1]]
        depart = edges[index] + departure_offsets[count % len(departure_offsets)]
        span = (time >= depart) & (time < edges[index] + UI / 2)
        out[span] = VDD * bits[index] + (-0.2 if bits[index] else 0.2)
    return time, held, outs, edges, bits


@pytest.mark.parametrize("changes,departures", [([-30e-12, -20e-12], [25e-12, 40e-12]),
                                                ([-20e-12, -30e-12], [40e-12, 25e-12])])
def test_time_gap_picks_latest_change_and_earliest_departure(changes, departures):
    time, held, outs, edges, bits = gap_case(changes, departures)
    result = time_gap(time, held, outs[0], outs[1], edges, bits, VDD, UI, first=1)
    assert result["latest_change_ps"] == pytest.approx(-20, abs=0.6)
    assert result["tg_delay_ps"] == pytest.approx(5, abs=0.6)
    assert result["earliest_departure_ps"] == pytest.approx(30, abs=0.6)
    assert result["gap_ps"] == pytest.approx(50, abs=1.0)


def test_time_gap_needs_both_kinds():
    time = np.arange(0, 2e-9, 1e-12)
    bits = np.array([1, 0, 1, 0, 1, 0])
    edges = 0.3e-9 + UI * np.arange(8)
    held = np.zeros(time.shape)
    with pytest.raises(MeasureError):
        time_gap(time, held, held, held, edges, bits, VDD, UI, first=1)


@pytest.mark.parametrize("gaps", [{"PRBS7": 37.1, "directed": 8.1}, {"directed": 8.1, "PRBS7": 37.1}])
def test_smallest_gap_names_its_burst(gaps):
    assert smallest_gap(gaps) == ("directed", pytest.approx(8.1))
    swapped = {"PRBS7": 8.1, "directed": 37.1}
    assert smallest_gap(swapped) == ("PRBS7", pytest.approx(8.1))
    assert smallest_gap({"PRBS7": -3.5, "directed": 2.0}) == ("PRBS7", pytest.approx(-3.5))


@pytest.mark.parametrize("gaps", [{}, {"PRBS7": 37.1, "directed": None}, {"PRBS7": float("nan"), "directed": 8.1},
                                  {"PRBS7": 37.1, "directed": "closed"}])
def test_smallest_gap_needs_every_burst(gaps):
    with pytest.raises(MeasureError):
        smallest_gap(gaps)


def test_energy_per_bit():
    time = np.linspace(0, 2e-9, 2001)
    current = np.full(time.shape, -1e-3)
    assert energy_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8) == pytest.approx(0.0875e-12, rel=1e-6)
    assert energy_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 8, 1 / 8) == pytest.approx(
        0.0875e-12 / 8, rel=1e-6)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, 0.7, 1.5e-9, 0.5e-9, 8)


def ramps(time, edges, start_high, rise=10e-12, peaks=None):
    """Trapezoid wave whose mid-rail crossings fall exactly on edges; peaks caps each pulse."""
    level = VDD if start_high else 0.0
    wave = np.full(time.shape, level)
    for index, edge in enumerate(edges):
        target = VDD - level
        if peaks is not None and index < len(peaks):
            target = peaks[index]
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        span = time >= edge - rise / 2
        wave[span] = (level + (target - level) * ramp)[span]
        level = target
    return wave


@pytest.mark.parametrize("narrow_first", [True, False])
def test_narrowest_half_period_picks_the_narrowest(narrow_first):
    time = np.arange(0, 3e-9, 0.25e-12)
    widths = [43e-12, 190e-12, 125e-12, 125e-12, 61e-12, 125e-12]
    if not narrow_first:
        widths = widths[::-1]
    edges = 0.5e-9 + np.concatenate([[0], np.cumsum(widths)])
    wave = ramps(time, edges, False)
    found = narrowest_half_period(time, wave, VDD, 0.4e-9, 2.5e-9, len(edges))
    assert found == pytest.approx(43e-12, abs=0.3e-12)
    periods = half_periods(time, wave, VDD, 0.4e-9, 2.5e-9, len(edges))
    assert np.allclose(periods, widths, atol=0.3e-12)


def test_half_period_runt_counts_as_lost():
    time = np.arange(0, 2e-9, 0.25e-12)
    edges = 0.5e-9 + np.array([0, 40e-12, 165e-12, 290e-12])
    # the first high pulse crosses mid-rail but peaks at 80 % of vdd
    wave = ramps(time, edges, False, rise=30e-12, peaks=[0.8 * VDD])
    crossing_count = crossings(time, wave, VDD / 2).size
    assert crossing_count == 4
    assert narrowest_half_period(time, wave, VDD, 0.4e-9, 1.5e-9, 4) == 0.0
    full = ramps(time, edges, False, rise=10e-12)
    assert narrowest_half_period(time, full, VDD, 0.4e-9, 1.5e-9, 4) == pytest.approx(40e-12, abs=0.3e-12)


def test_half_period_lost_or_extra_edge():
    time = np.arange(0, 2e-9, 0.25e-12)
    edges = 0.5e-9 + 125e-12 * np.arange(6)
    wave = ramps(time, edges, False)
    assert narrowest_half_period(time, wave, VDD, 0.4e-9, 1.5e-9, 6) == pytest.approx(125e-12, abs=0.3e-12)
    assert narrowest_half_period(time, wave, VDD, 0.4e-9, 1.5e-9, 7) == 0.0
    assert narrowest_half_period(time, wave, VDD, 0.4e-9, 1.5e-9, 5) == 0.0


def test_half_period_window_outside_run_fails():
    time = np.arange(0, 1e-9, 1e-12)
    wave = ramps(time, [0.3e-9, 0.5e-9], False)
    with pytest.raises(MeasureError):
        narrowest_half_period(time, wave, VDD, 0.2e-9, 2e-9, 2)
    with pytest.raises(MeasureError):
        narrowest_half_period(time, wave, VDD, 0.6e-9, 0.2e-9, 2)


def rclk_case(setups, q_period=500e-12):
    """rclk rises once per nibble, each setups[k] after that nibble's q change."""
    time = np.arange(0, 4e-9, 0.25e-12)
    changes = 0.4e-9 + q_period * np.arange(6)
    q0 = ramps(time, changes, False)
    # q1 changes only on every other nibble, half a picosecond late
    q1 = ramps(time, changes[::2] + 0.5e-12, True)
    rises = changes[:len(setups)] + np.asarray(setups)
    rclk = ramps(time, np.ravel([[rise, rise + 250e-12] for rise in rises]), False)
    return time, rclk, [q0, q1], changes


@pytest.mark.parametrize("setups", [[180e-12, 220e-12, 200e-12], [220e-12, 200e-12, 180e-12]])
def test_rclk_margins_worst_of_the_burst(setups):
    time, rclk, q, changes = rclk_case(setups)
    setup, hold = rclk_margins(time, rclk, q, VDD, 0.3e-9, 1.9e-9)
    # the latest earlier change is q1's, half a picosecond after q0's, on every other nibble
    assert setup == pytest.approx(179.5e-12, abs=0.3e-12)
    assert hold == pytest.approx(500e-12 - 220e-12, abs=0.3e-12)


def test_rclk_margins_setup_and_hold_not_swapped():
    time, rclk, q, changes = rclk_case([120e-12, 120e-12, 120e-12])
    setup, hold = rclk_margins(time, rclk, q, VDD, 0.3e-9, 1.9e-9)
    assert setup == pytest.approx(119.5e-12, abs=0.3e-12)
    assert hold == pytest.approx(380e-12, abs=0.3e-12)


def test_rclk_margins_need_edges_and_changes():
    time, rclk, q, changes = rclk_case([200e-12, 200e-12])
    with pytest.raises(MeasureError):
        rclk_margins(time, np.zeros(time.shape), q, VDD, 0.3e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        rclk_margins(time, rclk, [np.zeros(time.shape)], VDD, 0.3e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        rclk_margins(time, rclk, q, VDD, 3.0e-9, 3.5e-9)


def test_peak_to_peak_inside_the_window():
    time = np.linspace(0, 1e-9, 101)
    wave = 0.3 + 0.002 * np.sin(2 * np.pi * time / 0.2e-9)
    wave[-5:] = 0.5
    assert peak_to_peak(time, wave, 0.0, 0.9e-9) == pytest.approx(0.004, rel=0.02)


def test_peak_to_peak_empty_window_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        peak_to_peak(time, time, 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(time, time, 2e-9, 3e-9)


# FIFO entries at rclk

def fifo_case(nibbles, rclk_rises):
    """q carries one nibble each 500 ps from 0.4 ns on, and rclk rises at the given times."""
    time = np.arange(0, 6e-9, 1e-12)
    q = []
    for lane_bit in range(4):
        wave = np.zeros(time.shape)
        for index, nibble in enumerate(nibbles):
            wave[time >= 0.4e-9 + 500e-12 * index] = VDD * nibble[lane_bit]
        q.append(wave)
    rclk = square(time, np.ravel([[rise, rise + 250e-12] for rise in rclk_rises]), False)
    return time, q, rclk


NIBBLES = [[0, 1, 1, 1], [1, 1, 1, 1], [1, 0, 0, 1], [0, 0, 1, 1], [1, 1, 0, 0]]


def test_fifo_entries_read_q_at_each_rclk_rise():
    rises = 0.4e-9 + 500e-12 * np.arange(5) + 250e-12
    time, q, rclk = fifo_case(NIBBLES, rises)
    found, entries = fifo_entries(time, q, rclk, VDD, 0.3e-9)
    assert np.allclose(found, rises, atol=1.1e-12)
    assert entries.tolist() == NIBBLES
    # q read in the reverse order gives other entries
    assert fifo_entries(time, q[::-1], rclk, VDD, 0.3e-9)[1].tolist() != NIBBLES
    # rises before the gate are not read
    assert len(fifo_entries(time, q, rclk, VDD, rises[1] + 1e-12)[0]) == 3


def test_fifo_errors_take_the_data_from_the_third_entry():
    sent = [1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 0, 0]
    assert fifo_errors(NIBBLES, sent) == 0
    assert fifo_errors(NIBBLES, [1, 1, 1, 1], first=1) == 0
    # one entry early, as when rclk loses its first rise: the preamble nibble lands in entry 0
    assert fifo_errors(NIBBLES[1:], sent) == 6 + 4


def test_fifo_errors_count_missing_nibbles():
    assert fifo_errors(NIBBLES[:3], [1, 0, 0, 1, 0, 0, 1, 1]) == 4
    assert fifo_errors(NIBBLES[:2], [1, 0, 0, 1]) == 4


@pytest.mark.parametrize("sent", [[], [1, 0, 1]])
def test_fifo_errors_need_whole_nibbles(sent):
    with pytest.raises(MeasureError):
        fifo_errors(NIBBLES, sent)


def test_fifo_errors_reject_garbled_entries():
    with pytest.raises(MeasureError):
        fifo_errors([[1, 0, 1], [0, 1, 1], [1, 1, 1]], [1, 0, 1, 1])
