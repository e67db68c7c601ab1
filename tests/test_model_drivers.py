import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import pulse, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

VDDQ = 0.7
LOAD = 60.0
POINTS = 24001


def test_open_near_end_is_the_limit_of_a_large_source():
    large = 1e7
    for line in ("a", "v"):
        found = pulse.port_transimpedances("channel_8db_coupled", LOAD, line)
        limit = pulse.port_voltages("channel_8db_coupled", large, LOAD, line) * large
        assert np.max(np.abs(found - limit)) < 1e-4 * np.max(np.abs(found))


def test_driver_held_on_settles_to_the_divider():
    control = np.zeros(90, dtype=int)
    control[4:] = 1
    conductance = waveform.conductance(control, POINTS, pulse.STEP_PS, 90.0)
    far = waveform.open_drain("channel_8db", LOAD, VDDQ, {"v": conductance}, POINTS, pulse.STEP_PS,
                              observe=["v"])["v"]
    near_ohm, far_ohm = pulse.port_transimpedances("channel_8db", LOAD)[0].real
    current = VDDQ / (90.0 + near_ohm)
    assert far[-1] == pytest.approx(VDDQ - current * far_ohm, abs=1e-5)
    assert far[0] == pytest.approx(VDDQ, abs=1e-6)


def test_lone_release_rises_less_than_a_full_step_and_returns():
    control = np.ones(90, dtype=int)
    control[40] = 0
    conductance = waveform.conductance(control, POINTS, pulse.STEP_PS, 90.0)
    far = waveform.open_drain("channel_8db", LOAD, VDDQ, {"v": conductance}, POINTS, pulse.STEP_PS,
                              observe=["v"])["v"]
    # the driver is on from time zero, so the line has settled low before the release
    settled = far[int(4000 / pulse.STEP_PS):]
    low = far[int(39 * 125 / pulse.STEP_PS)]
    assert low < settled.max() < VDDQ
    assert far[-1] == pytest.approx(low, abs=2e-3)


def test_undriven_neighbour_and_unknown_line():
    conductance = waveform.conductance(np.ones(90, dtype=int), POINTS, pulse.STEP_PS, 90.0)
    found = waveform.open_drain("channel_8db_coupled", LOAD, VDDQ, {"a": conductance}, POINTS,
                                pulse.STEP_PS, observe=["a", "v"])
    assert found["v"].min() < VDDQ - 1e-3 < found["v"].max() + 1e-3
    assert found["a"][-1] < found["v"][-1]
    with pytest.raises(ModelError):
        waveform.open_drain("channel_8db", LOAD, VDDQ, {"b": conductance}, POINTS, pulse.STEP_PS)


def test_burst_longer_than_the_period_fails():
    points = pulse.period_points() + 10
    conductance = np.zeros(points)
    with pytest.raises(ModelError, match="too long"):
        waveform.open_drain("channel_8db", LOAD, VDDQ, {"v": conductance}, points, pulse.STEP_PS)
