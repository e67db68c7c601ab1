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


def test_table_sizes(written):
    assert len(tables.read(written["pass"])) == 512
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


def test_trim_moves_even_and_odd_windows_apart(byte, written):
    words = tables.read(written["trim"])
    centres = [((word >> 24) & 0xFF, (word >> 8) & 0xFF) for word in words[:32]]
    widths = [((word >> 16) & 0xFF, word & 0xFF) for word in words[:32]]
    assert all(even > 0 and odd > 0 for even, odd in widths[8:24])
    split = [even - odd for even, odd in centres[8:24]]
    assert split[0] != split[-1]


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
