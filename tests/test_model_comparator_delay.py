import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise as ch  # noqa: E402
from lane_measure import MeasureError  # noqa: E402

VDD = 0.7


def ramp_edge(time, at, low, high, edge=20e-12):
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def test_channel_edges_of_an_exponential_edge():
    step = 0.5e-12
    tau = 80e-12
    time = np.arange(0, 3e-9, step)
    edge = 0.35 * np.where(time > 100e-12, 1 - np.exp(-(time - 100e-12) / tau), 0.0)
    high, low, threshold = 0.7, 0.5, 0.61
    fall, rise = ch.channel_edges(edge, threshold, high, low, step)
    # at a fraction f of the swing the slope is (1 - f) / tau of the swing per second
    assert fall == pytest.approx(tau / (1 - (high - threshold) / (high - low)), rel=0.01)
    assert rise == pytest.approx(tau / (1 - (threshold - low) / (high - low)), rel=0.01)


def test_channel_edges_need_the_trip_level_between_the_pin_levels():
    step = 0.5e-12
    edge = np.clip(np.arange(0, 1e-9, step) / 200e-12, 0, 1)
    assert ch.channel_edges(edge, 0.6, 0.7, 0.5, step) == pytest.approx((200e-12, 200e-12), rel=0.01)
    with pytest.raises(MeasureError):
        ch.channel_edges(edge, 0.75, 0.7, 0.5, step)
    with pytest.raises(MeasureError):
        ch.channel_edges(np.zeros(100), 0.6, 0.7, 0.5, step)


def test_slew_table_orders_points_by_slope():
    fast = {"delay_fall_ps": 130.0, "delay_rise_ps": 120.0, "leave_fall_ps": 110.0, "leave_rise_ps": 100.0}
    slow = {"delay_fall_ps": 145.0, "delay_rise_ps": 136.0, "leave_fall_ps": 123.0, "leave_rise_ps": 113.0}
    table = ch.slew_table(fast, slow, 200.0, (70e-12, 70e-12), (200e-12, 250e-12))
    assert table["fall"]["slope_mv_per_ps"] == pytest.approx([1.0, 200 / 70])
    assert table["rise"]["slope_mv_per_ps"] == pytest.approx([0.8, 200 / 70])
    assert table["rise"]["delay_ps"] == [136.0, 120.0]
    assert table["fall"]["leave_ps"] == [123.0, 110.0]
    with pytest.raises(MeasureError):
        ch.slew_table(fast, slow, 200.0, (70e-12, 70e-12), (50e-12, 250e-12))


def test_bit_figures_time_changes_on_the_connected_comparator():
    time = np.arange(0, 1.6e-9, 0.25e-12)
    threshold = 0.60
    fall_at, rise_at = ch.BIT_START + 30e-12, ch.BIT_START + 480e-12
    pin = ramp_edge(time, fall_at, VDD, 0.5, 70e-12) + ramp_edge(time, rise_at, 0, VDD - 0.5, 70e-12)
    cross = [fall_at + 70e-12 * (0.5 - (threshold - 0.5) / 0.2), rise_at + 70e-12 * ((threshold - 0.5) / 0.2 - 0.5)]

    def out(fall, rise):
        return VDD - ramp_edge(time, cross[0] + fall, 0, VDD) + ramp_edge(time, cross[1] + rise, 0, VDD)

    # A is on held for the fall and B for the rise; the loaded one is the slower
    on_a = VDD - ramp_edge(time, cross[0] + 140e-12, 0, VDD, 4e-12)
    held = VDD - ramp_edge(time, cross[0] + 133e-12, 0, VDD) + ramp_edge(time, cross[1] + 126e-12, 0, VDD)
    waves = {"time": time, "v(pin)": pin, "v(out_a)": out(130e-12, 105e-12), "v(out_b)": out(118e-12, 123e-12),
             "v(xsteer.held)": held, "v(xsteer.on_a)": on_a}
    result = ch.bit_figures(waves, VDD, threshold)
    assert result["delay_fall_ps"] == pytest.approx(130, abs=0.05)
    assert result["delay_rise_ps"] == pytest.approx(123, abs=0.05)
    # 20 ps output edges leave the rail 8 ps before mid-rail, here on the comparator off held
    assert result["leave_fall_ps"] == pytest.approx(118 - 8, abs=0.05)
    assert result["leave_rise_ps"] == pytest.approx(105 - 8, abs=0.05)
    assert result["tg_delay_ps"] == pytest.approx(3, abs=0.05)


def test_bit_deck_uses_the_given_edges(tmp_path):
    ports = ch.cell_ports(
        ".subckt comparator pin strobe gate vtrip out boost vdd vss\n.ends\n"
        ".subckt steering out_a out_b sl_copy sn vdd vss\n.ends\n")
    corner = ch.Corner("tt", VDD, 25.0, 1.0, 1.0, 1.0, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    levels = {"strobe_dc": 0.64, "rx_data_low": 0.5}
    text, threshold = ch.bit_deck(corner, ports, levels, 0.39, -0.036, "bit", (100e-12, 500e-12))
    assert threshold == pytest.approx(0.604)
    line = next(row for row in text.splitlines() if row.startswith("vpin"))
    values = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    times = values[0::2]
    # fall, then the rise after the longer of 0.45 ns and the fall plus its settling gap
    assert times[2] - times[1] == pytest.approx(100e-12)
    assert times[3] - times[1] == pytest.approx(0.45e-9)
    assert times[4] - times[3] == pytest.approx(500e-12)
    assert times[5] - times[3] == pytest.approx(500e-12 + ch.BIT_EDGE_GAP)
