#!/usr/bin/env python3
"""The pass region's extent on the model at tt, ss and ff against the coarse search's grid."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, search, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# Every path moved this much either way must still leave a grid point in the region
CAPTURE_PS = (-20, -15, 15, 20)


def grid_step():
    steps = set(np.diff(search.COARSE_CODES))
    if len(steps) != 1:
        raise ModelError(f"the coarse grid is not evenly spaced: {search.COARSE_CODES}")
    return int(steps.pop())


def corner_figures(params):
    """Extent of the pass region and the coarse grid's points in it with every path moved, at the
    model's own boost code."""
    byte, centred = search.centre_boost(timing.Byte(params, 8, boost=0))
    nominal = search.region_extent(search.pass_region(byte))
    hits = {}
    for shift in CAPTURE_PS:
        byte = timing.Byte(params, 8, skews_ps=[shift] * timing.Byte.BITS, boost=centred["boost"])
        hits[shift] = int(search.coarse_passes(byte).sum())
    return nominal, hits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of signoff_blocks_<corner>.json")
    args = parser.parse_args()

    try:
        step = grid_step()
        failures = 0
        print(f"grid_step_codes = {step}")
        for corner in CORNERS:
            params = blocks.load(args.cases / f"signoff_blocks_{corner}.json")
            extent, hits = corner_figures(params)
            smallest = min(extent.values())
            print(f"{corner}_extent_tcode_codes = {extent['tcode']}")
            print(f"{corner}_extent_deskew_codes = {extent['deskew']}")
            for shift, count in hits.items():
                print(f"{corner}_grid_points_{'early' if shift < 0 else 'late'}_{abs(shift)}ps = {count}")
            failures += 2 * step > smallest
            failures += sum(count == 0 for count in hits.values())
    except (ModelError, OSError) as error:
        print(f"coarse grid: {error}", file=sys.stderr)
        return 1
    print(f"coarse_grid_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
