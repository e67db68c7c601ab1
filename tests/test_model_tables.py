import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, search, tables, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
SKEW = 30.0


@pytest.fixture(scope="module")
def byte():
    return timing.Byte(blocks.load(CASE), 8, skews_ps=[0, 0, SKEW, 0, 0, 0, 0, 0])


@pytest.fixture(scope="module")
def written(byte, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    return tables.write(byte, folder, tcode=16, trim=16)


@pytest.fixture(scope="module")
def gate_byte(byte):
    return tables.gate_pattern_byte(byte)


def test_table_sizes(written):
    assert len(tables.read(written["pass"])) == 512
    assert len(tables.read(written["pattern"])) == 512
    assert len(tables.read(written["trim"])) == 256
    gate = tables.read(written["gate"])
    assert len(gate) == tables.GATE_CYCLES * 8 and set(gate) <= {0, 1}


def test_skewed_bit_trains_later_by_its_skew(byte):
    plain, _ = search.centre_deskew(byte, 0, 16)
    skewed, _ = search.centre_deskew(byte, 2, 16)
    step = np.mean(np.diff(byte.params["strobe_path"]["deskew_rise_ps"]))
    assert skewed - plain == pytest.approx(SKEW / step, abs=2)


def test_pass_words_match_the_grid(byte, written):
    words = tables.read(written["pass"])
    grid = tables.pass_grid(byte, 2, 16)
    for parity in range(2):
        for deskew in (0, 12, 31):
            word = words[2 * 64 + parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
    assert grid.any() and not grid.all()


def test_gate_pattern_keeps_the_lane_framing(byte, gate_byte):
    data = gate_byte.wave.pattern.data
    assert len(data) == len(byte.wave.pattern.data)
    assert list(data) == [0, 0, 0, 0, 1, 1, 1, 1] * (len(data) // 8)
    assert gate_byte.wave.pattern.fields == byte.wave.pattern.fields
    assert gate_byte.skews == byte.skews


def test_pattern_words_match_the_gate_pattern_grid(gate_byte, written):
    words = tables.read(written["pattern"])
    grid = tables.pass_grid(gate_byte, 0, 16)
    for parity in range(2):
        for deskew in (0, 16, 31):
            word = words[parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
    header = written["pattern"].read_text().splitlines()
    assert "// gate training burst, data 0000 1111 repeated" in header
    assert any(line.startswith("// trim 16;") for line in header)


def test_gate_pattern_passes_where_prbs7_fails(written):
    # First cut, bit 0 at deskew 16: the odd PRBS7 bits fail at every trip code, the odd bits
    # of the gate pattern pass at trip code 16, where the gate trainer runs
    prbs = tables.read(written["pass"])
    pattern = tables.read(written["pattern"])
    assert prbs[32 + 16] == 0
    assert (pattern[32 + 16] >> 16) & 1
    assert all(prbs_word & ~pattern_word == 0 for prbs_word, pattern_word in zip(prbs, pattern))


def test_trim_moves_even_and_odd_windows_apart(byte, written):
    words = tables.read(written["trim"])
    centres = [((word >> 24) & 0xFF, (word >> 8) & 0xFF) for word in words[:32]]
    widths = [((word >> 16) & 0xFF, word & 0xFF) for word in words[:32]]
    assert all(even > 0 and odd > 0 for even, odd in widths[8:24])
    split = [even - odd for even, odd in centres[8:24]]
    assert split[0] != split[-1]


def test_gate_header_gives_the_fine_delays(byte, written):
    lines = [line for line in written["gate"].read_text().splitlines() if line.startswith("// gate_fine_ps ")]
    assert len(lines) == 1
    delays = [float(value) for value in lines[0].split()[2:]]
    assert delays == pytest.approx(byte.params["strobe_path"]["gate_fine_ps"], abs=1e-3)


def test_gate_windows_at_sl_and_sl_copy(byte):
    # first cut at tt: sl falls 21.9 ps and rises 21.6 ps after rx, sl_copy 222.2 and 222.5 ps
    (pre_start, pre_end), (post_start, post_end) = tables.static_spans(byte)
    pre, post = tables.gate_windows(byte)
    assert pre_start == pytest.approx(1131.5, abs=0.5)
    assert pre_end == pytest.approx(2132.05, abs=0.05)
    assert pre == pytest.approx((pre_start + 21.9 + 62.5, pre_end + 21.6 - 62.5))
    assert post == pytest.approx((post_start + 222.35 + 62.5, post_end + 222.35 - 62.5))


def test_receiver_offset_widens_the_rise_window(byte):
    # 10 mV at 0.5 ps/mV: the falling sl edge comes 5 ps early and the rising one 5 ps late
    moved = timing.Byte(byte.params, 8, receiver_offset_mv=10.0)
    pre, post = tables.gate_windows(byte)
    pre_moved, post_moved = tables.gate_windows(moved)
    assert pre_moved == pytest.approx((pre[0] - 5.0, pre[1] + 5.0))
    assert post_moved == pytest.approx(post)


def test_gate_rise_checked_against_sl(byte):
    # Fine delays at the victim's tap that put the gate, launched on cycle 3, 1 ps either side
    # of the late edge at gate_delay's output (20 ps of byte wire before the tap) and, through
    # the fall 36 cycles later, 1 ps either side of the early edge
    pre, post = tables.gate_windows(byte)
    late = pre[1] - 1500.0 + 20.0
    early = post[0] - 1500.0 - 36 * 500.0
    fine = [late - 1.0, late + 1.0, early - 1.0, early + 1.0, late - 100.0, late + 100.0, 0.0, 0.0]
    params = blocks.with_changes(byte.params, **{"strobe_path.gate_fine_ps": fine,
                                                 "strobe_path.gate_code0_ps": fine[0]})
    table, length = tables.gate_table(timing.Byte(params, 8))
    assert length == 36
    assert list(table[3, :6]) == [True, False, False, True, True, False]


def test_deskew_moves_only_the_fall_window(byte):
    path = byte.params["strobe_path"]
    params = blocks.with_changes(byte.params, **{
        "strobe_path.deskew_rise_ps": [delay + 100.0 for delay in path["deskew_rise_ps"]],
        "strobe_path.deskew_fall_ps": [delay + 100.0 for delay in path["deskew_fall_ps"]]})
    pre, post = tables.gate_windows(byte)
    pre_slow, post_slow = tables.gate_windows(timing.Byte(params, 8))
    assert pre_slow == pytest.approx(pre)
    assert post_slow == pytest.approx((post[0] + 100.0, post[1] + 100.0))


def test_lane_gate_setting_passes(written):
    gate = np.array(tables.read(written["gate"])).reshape(tables.GATE_CYCLES, 8)
    # the lane bench launches the gate on cycle 3 at fine code 3
    assert gate[3, 3] == 1
    assert gate[0].sum() == 0 and gate[-1].sum() == 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pass.hex"
    path.write_text("// header\n0000ffff\nzz01\n")
    with pytest.raises(ModelError, match="pass.hex:3"):
        tables.read(path)
