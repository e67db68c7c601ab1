#!/usr/bin/env python3
"""The equaliser's transfer at every boost code at tt, ss and ff, from its characterisation deck."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from model import front_end  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def corner_transfer(corner_name, run):
    parser = argparse.ArgumentParser()
    characterise.add_corner_arguments(parser)
    characterise.add_wire_arguments(parser)
    corner = characterise.setup_corner(parser.parse_args(["--corner", corner_name, "--run", str(run / corner_name)]))
    simulator = characterise.Simulator(corner.run / "equaliser")
    ports = characterise.cell_ports(Path(corner.netlist).read_text())
    text, prints = characterise.termination_deck(corner)
    _, levels = characterise.termination_figures(simulator.run("termination", text, prints).values, corner.vdd)
    # the transfer does not depend on the trip bias; a mid-range level keeps the pair biased
    text, prints = characterise.equaliser_deck(corner, ports, levels, 0.3)
    simulator.run("equaliser", text, prints)
    fitted = characterise.equaliser_figures(simulator.folder)
    measured = [np.loadtxt(simulator.folder / f"equaliser_code{code}.txt") for code in range(characterise.EQUALISER_CODES)]
    return measured, fitted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "equaliser_plot"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "equaliser.png"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    for name in CORNERS:
        measured, fitted = corner_transfer(name, Path(args.run))
        for code, (table, entry) in enumerate(zip(measured, fitted["codes"])):
            frequency = table[:, 0]
            response = table[:, 1] + 1j * table[:, 3]
            label = f"{name}" if code == 3 else None
            axis.semilogx(frequency / 1e9, 20 * np.log10(np.abs(response)), color=COLOURS[name],
                          alpha=0.4 + 0.2 * code, linewidth=1, label=label)
            model = front_end.transfer(entry, frequency)
            axis.semilogx(frequency / 1e9, 20 * np.log10(np.abs(model)), color="black", linewidth=0.5,
                          linestyle=":")
            print(f"{name}_code{code}_gain_4ghz_db = {entry['gain_4ghz_db']:.2f}")
    axis.axvline(4.0, color="tab:gray", linewidth=0.8)
    axis.set_xlim(0.01, 40)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("pin less filtered strobe over pin (dB)")
    axis.set_title("equaliser, boost codes 0 to 3 (darker is higher); dotted: fit", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.plot, pil_kwargs={"optimize": True})
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
