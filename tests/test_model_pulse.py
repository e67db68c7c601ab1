import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, channel, pulse, report, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}


def load_case(path=CASE):
    return blocks.load({**json.loads(path.read_text()), "equaliser": BEFORE_EQUALISER})


def test_z0_pulse_matches_inverse_fft_of_s21():
    assert pulse.check_against_s21("channel_8db") < 1.0
    assert pulse.check_against_s21("channel_10db") < 1.0


def test_pulse_at_z0_is_half_the_source_through_a_long_pulse():
    time, wave = pulse.pulse("channel_8db", channel.Z0, channel.Z0, width_ps=12000, stop_ps=14000)
    # 0.5 ohm of ladder resistance in series with 100 ohm
    settled = wave[(time > 8000) & (time < 12000)]
    assert settled == pytest.approx(50 / 100.5, abs=1e-5)
    assert np.all(np.abs(wave[time < 250]) < 1e-3)


def test_static_levels_match_dc_divider():
    params = load_case()
    levels = report.static_levels(params)
    assert levels["data_low_pad_v"] == pytest.approx(levels["data_low_divider_v"], abs=1e-6)
    assert levels["strobe_low_pad_v"] == pytest.approx(levels["strobe_low_divider_v"], abs=1e-6)
    # 0.7 V * 50 / 140 below the rail, within the ladder's 0.5 ohm
    assert 0.7 - levels["data_low_pad_v"] == pytest.approx(0.25, abs=1.5e-3)
    assert 0.7 - levels["data_low_rx_v"] == pytest.approx(0.8 * 0.25, abs=1.5e-3)


def test_waveform_settles_to_dc_divider_after_a_long_low():
    params = load_case()
    pattern = waveform.lane_pattern(np.zeros(128, dtype=np.int8), neighbours={})
    wave = waveform.waves(params, 8, pattern)
    end_of_data = pattern.fields["data"][1] * 125.0
    level = np.interp(end_of_data, wave.time_ps, wave.dq_pad)
    divider = 0.7 - 0.7 * 50 / (90 + 0.5 + 50)
    assert level == pytest.approx(divider, abs=1e-5)
    rx = np.interp(end_of_data, wave.time_ps, wave.dq_rx)
    assert rx == pytest.approx(0.7 - 0.8 * (0.7 - divider), abs=1e-5)


def test_crosstalk_has_no_dc_path():
    assert abs(pulse.static_level("channel_8db_coupled", 90, 50, drive="a", observe="v")) < 1e-9


def test_garbled_terminations_and_channels_fail():
    with pytest.raises(ModelError):
        pulse.pulse("channel_8db", 90, -50)
    with pytest.raises(ModelError):
        pulse.pulse("channel_8db", float("nan"), 50)
    with pytest.raises(ModelError):
        pulse.pulse("channel_9db", 90, 50)
    with pytest.raises(ModelError):
        pulse.channel_names(9)
    with pytest.raises(ModelError):
        pulse.far_transfer("channel_8db_coupled", 90, 50, drive="c")
    with pytest.raises(ModelError):
        pulse.edge_response(np.ones(10))
