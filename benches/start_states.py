#!/usr/bin/env python3
"""Training by the RTL on the model at ss beside eight PRBS7 start states of the lane's burst, each
with its own neighbours, and the model's errors on each burst at the trained codes."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402
from model import blocks, burst, margin, search, tables, timing, waveform  # noqa: E402
from model.blocks import ModelError  # noqa: E402

# PRBS7 start state and the seeds of the victim's two neighbours. 0x7f is the lane's own burst;
# 0x18 and 0x1c open with lone 0s after the preamble's 1s (0 1 0 1 and 0 1 0 0 1).
START_STATES = (
    (0x7F, 701, 702),
    (0x18, 801, 802),
    (0x1C, 803, 804),
    (0x01, 805, 806),
    (0x2A, 807, 808),
    (0x40, 809, 810),
    (0x55, 811, 812),
    (0x33, 813, 814),
)
TRAINING_LIMIT_US = 5.0


def start_state_byte(params, state, neighbours, boost, loss_db=8):
    pattern = waveform.lane_pattern(burst.prbs7(burst.DATA_BITS, state),
                                    neighbours={"dq0": neighbours[0], "dq2": neighbours[1]})
    return timing.Byte(params, loss_db, pattern=pattern, boost=boost)


def train_state(params, state, neighbours, folder):
    """Training on the tables written beside this burst, and the model's errors on the burst at
    the trained codes. The training bursts are the logic's own, so only the host table and the
    centring that the tables start from follow the start state."""
    byte, centred = search.centre_boost(start_state_byte(params, state, neighbours, 0))
    tables.write(byte, folder / "tables", centred["tcode"], centred["trim"])
    trained = training.train(folder / "tables", folder / "training")
    errors = None
    if not trained["failed"]:
        errors = margin.predict_lane(byte.at_boost(trained["boost"]), trained["tcode"], trained["deskew"],
                                     trained["trim"])["errors_expected"]
    return centred, trained, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, default=ROOT / "tests" / "cases" / "signoff_blocks_ss.json",
                        help="block parameters of the corner")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "start_states", help="run folder")
    args = parser.parse_args()

    try:
        params = blocks.load(args.blocks)
        rows, failed = [], 0
        for state, *neighbours in START_STATES:
            centred, trained, errors = train_state(params, state, neighbours, args.run / f"state_{state:02x}")
            good = (not trained["failed"] and trained["flags"] == 0 and trained["training_us"] <= TRAINING_LIMIT_US
                    and errors == 0)
            failed += not good
            rows.append((state, neighbours, centred, trained, good))
            deskew = ",".join(str(code) for code in trained["deskew"])
            print(f"state 0x{state:02x} neighbours {neighbours[0]},{neighbours[1]}: flags {trained['flags']:#06x}, "
                  f"boost {centred['boost']}, tcode {trained['tcode']} (first {trained['tcode_first']}, "
                  f"model {centred['tcode']}), "
                  f"boost trained {trained['boost']}, trim {trained['trim']}, deskew {deskew}, gate {trained['gate_cycle']}/{trained['gate_fine']}, "
                  f"{trained['training_us']:.3f} us, model errors {errors}, {'pass' if good else 'FAIL'}", flush=True)
    except (ModelError, training.TrainingError, OSError) as error:
        print(f"start states: {error}", file=sys.stderr)
        return 1

    print(f"corner = {params['corner']}")
    print(f"start_states = {len(rows)}")
    print(f"start_state_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
