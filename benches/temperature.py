#!/usr/bin/env python3
"""Trip code trained at one end of 0 to 105 C and run at the other, on the model."""

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import mismatch  # noqa: E402
from lane_measure import MeasureError  # noqa: E402
from model import margin, search, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402
from receiver import OFFSET_SEEDS, offset_draw  # noqa: E402

ENDS = (0.0, 105.0)
# the trip point must stay this close to where training put it, and to the window middle
DRIFT_LIMIT_MV = 4.0
BAND_MV = 8.0


def parameters_at(process, temp, folder):
    args = SimpleNamespace(corner=process, temp=temp, vdd=None, res_scale=None, cap_scale=None,
                           wire_scale=None, run=str(folder))
    corner = characterise.setup_corner(args)
    parameters, _ = characterise.Characterisation(corner).run()
    parameters["offset"], _ = offset_draw(corner, corner.run / "offset", mismatch.SEEDS[:OFFSET_SEEDS])
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="process corner of both runs")
    parser.add_argument("--run", default=str(ROOT / "build/temperature"))
    args = parser.parse_args()
    run = Path(args.run).resolve()

    try:
        at = {temp: parameters_at(args.corner, temp, run / f"{args.corner}_{temp:g}C") for temp in ENDS}
        trained = {temp: search.centre_boost(timing.Byte(at[temp], boost=0))[1] for temp in ENDS}
    except (MeasureError, ModelError, OSError, KeyError) as error:
        print(f"temperature run failed: {error}", file=sys.stderr)
        return 1

    failures = 0
    for train, use in (ENDS, ENDS[::-1]):
        code = trained[train]["tcode"]
        placed = margin.trip_mv(at[train], code)
        moved = margin.trip_mv(at[use], code)
        middle = trained[use]["middle_mv"]
        drift = moved - placed
        ok = abs(drift) <= DRIFT_LIMIT_MV and abs(moved - middle) <= BAND_MV
        failures += not ok
        tag = f"train_{train:g}c_run_{use:g}c"
        print(f"{tag}_tcode = {code}")
        print(f"{tag}_boost = {trained[train]['boost']}")
        print(f"{tag}_trip_trained_mv = {placed:.2f}")
        print(f"{tag}_trip_run_mv = {moved:.2f}")
        print(f"{tag}_drift_mv = {drift:.2f}")
        print(f"{tag}_middle_run_mv = {middle:.2f}")
        print(f"{tag}_trip_minus_middle_mv = {moved - middle:.2f}")
        print(f"{tag}_retrained_tcode = {trained[use]['tcode']}")
        print(f"{tag}_holds = {int(ok)}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
