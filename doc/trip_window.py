#!/usr/bin/env python3
"""Writes doc/trip_window.png: trip point against the window middle over the corners.

The figures are typed in from runs of benches/receiver.py model by hand with the final cells
(trip point at tcode 16 and at the trained code from the comparator's block simulation, window
middle from the model's waveforms at that corner).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# corner, trip at tcode 16, trained trip, window middle (mV of pin less strobe)
CORNERS = [
    ("tt", -36.24, -39.09, -38.90),
    ("ss", -51.35, -33.14, -33.88),
    ("ff", -33.69, -36.66, -36.75),
    ("ss 0 C", -28.55, -38.35, -37.46),
    ("ff 105 C\n0.665 V", -53.74, -32.43, -31.74),
    ("ss fast\nRC", -55.57, -33.05, -33.75),
    ("ff slow\nRC", -30.61, -42.25, -41.31),
]


def main(path):
    names = [row[0] for row in CORNERS]
    places = range(len(CORNERS))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=80)
    axis.plot(places, [row[3] for row in CORNERS], "s", color="tab:green", label="window middle (model)")
    axis.plot(places, [row[1] for row in CORNERS], "x", color="tab:grey", label="trip at tcode 16")
    axis.plot(places, [row[2] for row in CORNERS], "o", mfc="none", color="tab:blue",
              label="trip at the trained tcode")
    axis.set_xticks(list(places), names, fontsize=8)
    axis.set_ylabel("pin less strobe (mV)")
    axis.set_title("Trip point and window middle, model bench by hand", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("trip_window.png"))
