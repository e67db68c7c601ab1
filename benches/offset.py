#!/usr/bin/env python3
"""Offset bench: seeded threshold mismatch of the comparators and the strobe receiver."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from lane import corner_header  # noqa: E402
from cpu import cpu_seconds  # noqa: E402

# Comparators A and B of a bit at every seed, each behind its own equaliser
COPIES = 2
CELLS = ("equaliser", "comparator", "trip_bias", "strobe_receiver")


def netlist_text():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    sources = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not sources:
        raise SystemExit("build/netlist holds no netlists: run make netlists")
    return "\n".join(source.read_text() for source in sources)


def write_samples(path, labels, columns):
    names = list(columns)
    rows = ["sample " + " ".join(names)]
    for index, label in enumerate(labels):
        rows.append(f"{label} " + " ".join(f"{columns[name][index]:.4f}" for name in names))
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder when run by hand")
    args = parser.parse_args()

    run = Path(os.environ.get("SIGNOFF_DIR") or args.folder or ROOT / "build/offset" / args.corner)
    run.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = run / "header.spice"
        corner_header(args.corner, ROOT / "signoff/umari.limits.toml", header)
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    seeds = mismatch.SEEDS

    try:
        text = netlist_text()
        comparators = mismatch.draw_comparator_offsets(text, header, run / "comparator", seeds,
                                                       COPIES, vdd=vdd)
        receivers = mismatch.draw_receiver_offsets(text, header, run / "receiver", seeds, vdd=vdd)

        # Every drawn sample must come back measured, so a short list is a failure.
        expected = len(seeds) * COPIES
        if len(comparators.offsets_mv) != expected or len(receivers.offsets_mv) != len(seeds):
            raise mismatch.MismatchError(
                f"{len(comparators.offsets_mv)} of {expected} comparators and "
                f"{len(receivers.offsets_mv)} of {len(seeds)} receivers measured")
        comparator = mismatch.summary(comparators.offsets_mv)
        receiver = mismatch.summary(receivers.offsets_mv)
        split = mismatch.summary(receivers.splits_mv)
        hysteresis = mismatch.summary(receivers.hysteresis_mv)
        if not receivers.ps_per_mv > 0:
            raise mismatch.MismatchError("the receiver's edge shift per mV was not measured")
    except (mismatch.MismatchError, OSError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1

    write_samples(run / "comparator_offsets.txt", comparators.labels,
                  {"offset_mv": comparators.offsets_mv})
    write_samples(run / "receiver_offsets.txt", receivers.labels,
                  {"offset_mv": receivers.offsets_mv, "split_mv": receivers.splits_mv,
                   "hysteresis_mv": receivers.hysteresis_mv})

    # Even bits are sliced on the rising edge of sl and odd bits on its falling edge, and
    # an offset moves the two edges in opposite directions.
    figures = {
        "worst_mv": comparator["worst_abs"],
        "samples": comparator["samples"],
        "sigma_mv": comparator["sigma"],
        "mean_mv": comparator["mean"],
        "trip_mv": comparators.reference_trip_mv,
        "receiver_worst_mv": receiver["worst_abs"],
        "receiver_sigma_mv": receiver["sigma"],
        "receiver_split_worst_mv": split["worst_abs"],
        "receiver_split_worst_ps": split["worst_abs"] * receivers.ps_per_mv,
        "receiver_even_odd_worst_ps": 2 * receiver["worst_abs"] * receivers.ps_per_mv,
        "receiver_hysteresis_worst_mv": hysteresis["worst_abs"],
        "receiver_ps_per_mv": receivers.ps_per_mv,
        "receiver_samples": receiver["samples"],
        "comparator_cpu_s": comparators.cpu_s,
        "receiver_cpu_s": receivers.cpu_s,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
