import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rclk  # noqa: E402
from lane_measure import MeasureError  # noqa: E402

VDD = 0.7
UI = 125e-12


def ramps(time, edges, start_high, rise=10e-12):
    level = VDD if start_high else 0.0
    wave = np.full(time.shape, level)
    for edge in edges:
        target = VDD - level
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        span = time >= edge - rise / 2
        wave[span] = (level + (target - level) * ramp)[span]
        level = target
    return wave


def test_passed_edges_and_sn_points():
    count = rclk.passed_edges()
    assert count == 8 - rclk.BLANKED_EDGES + len(rclk.DATA) + 4
    edges = 1e-9 + UI * np.arange(count)
    points = rclk.sn_points(edges, VDD)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    # the first data bit is 0: sn leaves the preamble's ones SN_LEAD before that bit's edge
    first_data = edges[8 - rclk.BLANKED_EDGES]
    assert points[1] == pytest.approx((first_data - rclk.SN_LEAD, VDD))
    assert points[2] == pytest.approx((first_data - rclk.SN_LEAD + 25e-12, 0.0))
    # sn reads back the preamble, data and postamble at each edge plus half a UI
    level = np.interp(edges + UI / 2, times, [value for _, value in points])
    stream = np.concatenate([np.ones(8 - rclk.BLANKED_EDGES), rclk.DATA, np.ones(4)])
    assert np.array_equal(level > VDD / 2, stream == 1)


def test_sn_points_need_every_edge():
    with pytest.raises(MeasureError):
        rclk.sn_points(1e-9 + UI * np.arange(rclk.passed_edges() - 1), VDD)


def synthetic_run(count, late_first=False):
    time = np.arange(0, 8e-9, 0.5e-12)
    gate = ramps(time, [1.0e-9], False)
    edges = 1.5e-9 + UI * np.arange(count)
    copy = ramps(time, edges, False)
    waves = {"time": time, "v(wg_mid)": gate, "v(sl_copy0)": copy}
    if late_first:
        waves["v(sl_copy0)"] = ramps(time, edges, True)
    return waves, edges


def test_copy_edges_known_answer():
    waves, edges = synthetic_run(rclk.passed_edges())
    found = rclk.copy_edges(waves, VDD, 0)
    assert np.allclose(found, edges, atol=0.5e-12)


@pytest.mark.parametrize("extra", [-1, 1])
def test_copy_edges_lost_or_added_edge_fails(extra):
    waves, _ = synthetic_run(rclk.passed_edges() + extra)
    with pytest.raises(MeasureError):
        rclk.copy_edges(waves, VDD, 0)


def test_copy_edges_first_edge_must_rise():
    waves, _ = synthetic_run(rclk.passed_edges(), late_first=True)
    with pytest.raises(MeasureError):
        rclk.copy_edges(waves, VDD, 0)


def test_margins_over_the_data_only():
    waves, edges = synthetic_run(rclk.passed_edges())
    time = waves["time"]
    first = 8 - rclk.BLANKED_EDGES
    # q changes 60 ps after every fourth edge; rclk rises 200 ps after each change
    changes = edges[first - 1::4] + 60e-12
    for bit in range(4):
        waves[f"v(q{bit}_0)"] = ramps(time, changes + bit * 1e-12, False)
    rises = changes + 200e-12
    waves["v(rclk)"] = ramps(time, np.ravel([[rise, rise + 250e-12] for rise in rises]), False)
    setup, hold = rclk.margins(waves, VDD, 0, edges)
    assert setup == pytest.approx(197e-12, abs=0.5e-12)
    assert hold == pytest.approx(300e-12, abs=0.5e-12)
