import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import coarse_grid  # noqa: E402
from model import blocks, search, tables, timing  # noqa: E402
from model.blocks import CENTRE_CODE  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# The cases were cut before the equaliser, so their pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}


def signoff_byte(corner, **options):
    tree = json.loads((ROOT / "tests" / "cases" / f"signoff_blocks_{corner}.json").read_text())
    return timing.Byte(blocks.load({**tree, "equaliser": BEFORE_EQUALISER}), 8, boost=0, **options)


def grid(points):
    flags = np.zeros((len(search.COARSE_CODES),) * 2, dtype=bool)
    for row, column in points:
        flags[row, column] = True
    return flags


def test_coarse_choice_takes_the_middle_of_the_widest_columns():
    # a leaning band: trip indices 3 to 5 hold two deskew points each, 6 holds one
    flags = grid([(2, 1), (3, 2), (3, 3), (4, 2), (4, 3), (5, 3), (5, 4), (6, 4)])
    # trip codes 14 to 22, deskew runs 10..14 and 14..18
    assert search.coarse_choice(flags) == (18, 14)


def test_coarse_choice_keeps_the_first_group_of_equal_columns():
    flags = grid([(1, 2), (1, 3), (2, 2), (2, 3), (4, 5), (4, 6)])
    assert search.coarse_choice(flags) == (8, 12)


def test_coarse_choice_without_a_pass_is_none():
    assert search.coarse_choice(grid([])) is None


def test_region_extent_runs_both_ways():
    region = np.zeros((32, 32), dtype=bool)
    region[10:19, 20:23] = True
    region[14, 17:27] = True
    assert search.region_extent(region) == {"tcode": 10, "deskew": 9}


@pytest.mark.parametrize("corner", CORNERS)
def test_grid_step_is_at_most_half_the_pass_region(corner):
    extent = search.region_extent(search.pass_region(signoff_byte(corner)))
    assert 2 * coarse_grid.grid_step() <= min(extent.values())


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_pattern_passes_at_untrained_codes(corner):
    byte = tables.gate_pattern_byte(signoff_byte(corner))
    passes = tables.pass_grid(byte, 0, CENTRE_CODE)[:, CENTRE_CODE, CENTRE_CODE]
    assert passes.all()


def test_deskew_centred_again_at_the_final_trip_code():
    byte = signoff_byte("ss", skews_ps=[20] * 8)
    trained = search.centre(byte)
    assert trained["coarse"] is not None
    assert trained["deskew"] == [search.centre_deskew(byte, line, trained["tcode"], trained["trim"])[0]
                                 for line in range(byte.BITS)]
    assert trained["deskew_first"] == [search.centre_deskew(byte, line, trained["tcode_first"], trained["trim"])[0]
                                       for line in range(byte.BITS)]
