#!/usr/bin/env python3
"""Model and lane benches: the blocks at the corner, the timing model, then the transistor lane."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from cpu import cpu_seconds  # noqa: E402
import mismatch  # noqa: E402
import training  # noqa: E402
from characterise import print_figures  # noqa: E402
from lane import DEFAULT_CODES, read_directed, run_lane  # noqa: E402
from lane_measure import MeasureError  # noqa: E402
from model import margin, patterns, search, tables, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

# All 32 seeds give 64 comparators (A and B of a bit), the offset bench's own draw at tt
OFFSET_SEEDS = 32
COMPARATOR_COPIES = 2
LOSSES = (8, 10)
LANE_MINUTES = 55


def offset_draw(corner, folder, seeds):
    """Worst comparator offset of a seeded draw at this corner (mV), each comparator with its
    own drawn equaliser.

    The strobe receiver's offset is trimmed, and the model takes only its residual, half a
    trim step, so its draw stays in the offset bench.
    """
    text = Path(corner.netlist).read_text()
    try:
        comparators = mismatch.draw_comparator_offsets(text, corner.header, folder / "comparator", seeds,
                                                       COMPARATOR_COPIES, vdd=corner.vdd)
    except mismatch.MismatchError as error:
        raise MeasureError(f"offset draw: {error}") from None
    offsets = np.asarray(comparators.offsets_mv, dtype=float)
    if offsets.size != len(seeds) * COMPARATOR_COPIES:
        raise MeasureError(f"offset draw returned {offsets.size} comparators")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("offset draw returned a value that is not finite")
    draw = {"worst_mv": float(np.max(np.abs(offsets))), "sigma_mv": float(np.std(offsets, ddof=1)),
            "samples": float(offsets.size)}
    return draw, {"cpu_offset_comparator_s": comparators.cpu_s}


def lane_margin(lane, break_ps, burst=""):
    """Deterministic sampling margin of the lane around its slice, on the PRBS7 burst or, with
    burst "directed_", on the directed one."""
    return min(break_ps - lane[f"{burst}latest_change_ps"], lane[f"{burst}earliest_departure_ps"] - break_ps)


def error_pct(model_value, lane_value):
    """Model less lane as a share of the lane's figure; the magnitude is what the row bounds."""
    if not (math.isfinite(model_value) and math.isfinite(lane_value)) or lane_value == 0:
        return math.inf
    return 100 * (model_value - lane_value) / abs(lane_value)


def run_model(params, folder, corner_name):
    """Tables from the model at every boost code, training by the RTL on them, then margins at
    the trained codes."""
    model_byte, centred = search.centre_boost(timing.Byte(params, 8, boost=0))
    tables.write(model_byte, folder / "tables", centred["tcode"], centred["trim"])
    trained = training.train(folder / "tables", folder / "training")
    training.trace_plot(folder / "training" / "trace.csv", folder / f"training_{corner_name}.png",
                        f"training on the model, {corner_name}, 8 dB")
    if trained["failed"]:
        # A failed training is a result. Its flags are printed, and the lane runs on the codes
        # that the logic's outputs hold once it stops, reset values included, as the chip would.
        print(f"training on the model failed with flags {trained['flags']:#x}", file=sys.stderr)
        held = {"tcode": trained["tcode"], "deskew": trained["deskew"][timing.Byte.VICTIM], "trim": trained["trim"],
                "gate_cycle": trained["gate_cycle"], "gate_fine": trained["gate_fine"], "boost": trained["boost"]}
        return ({"training_failed": 1, "training_flags": trained["flags"], "model_tcode": centred["tcode"],
                 "model_trim": centred["trim"], "model_deskew_code": centred["deskew"][timing.Byte.VICTIM],
                 "model_boost": centred["boost"]},
                held, None, None)

    tcode, deskew, trim, boost = trained["tcode"], trained["deskew"], trained["trim"], trained["boost"]
    byte = model_byte.at_boost(boost)
    search_start = cpu_seconds()
    # Every code's worst patterns, for the model's best codes beside the trained ones
    searched_by_code = {code: patterns.search(byte if code == boost else model_byte.at_boost(code))
                        for code in range(training.BOOST_CODES)}
    searched = searched_by_code[boost]
    best = tables.best_codes(searched_by_code, {code: (centred["tcode"], centred["trim"])
                                                for code in searched_by_code})
    worst_window = search.window(searched_by_code[centred["boost"]].tcode_passes(centred["deskew"], centred["trim"]),
                                 centred["tcode"])
    found = margin.figures(byte, tcode, deskew, trim, searched=searched)
    victim = timing.Byte.VICTIM
    directed = patterns.directed(searched, tcode, deskew[victim], trim)
    verdicts = patterns.directed_verdicts(byte, directed, tcode, deskew[victim], trim)
    write_directed(directed, verdicts, folder / "directed_burst.json", corner_name, codes_text(tcode, deskew, trim))
    closing_mv = margin.closing_offset(byte, tcode, deskew, trim)
    cpu_search = cpu_seconds() - search_start
    print(f"worst change: {found['worst_change_bit']}", file=sys.stderr)
    print(f"worst departure: {found['worst_departure_bit']}", file=sys.stderr)
    # The lane still runs when the prediction fails, so that its bits are compared; the
    # agreement figures are then missing and their rows fail.
    try:
        lane = margin.predict_lane(byte, tcode, deskew, trim)
    except ModelError as error:
        print(f"no lane prediction: {error}", file=sys.stderr)
        lane = None

    # The 10 dB channel is scored at the model's own centring and boost, not trained, and on the
    # PRBS7 burst alone, which keeps the pattern search to one channel's CPU time
    longer, centred_longer = search.centre_boost(timing.Byte(params, LOSSES[1], boost=0))
    found_longer = margin.figures(longer, centred_longer["tcode"], centred_longer["deskew"],
                                  centred_longer["trim"])

    window = centred["tcode_window"]
    figures = {
        "margin_ps": found["margin_ps"], "margin_10db_ps": found_longer["margin_ps"],
        "model_gap_ps": found["gap_ps"], "gap_after_offset_ps": found["gap_offset_ps"],
        "gap_after_offset_10db_ps": found_longer["gap_offset_ps"],
        "training_us": trained["training_us"], "training_cycles": trained["training_cycles"],
        **{f"training_{step}_us": value for step, value in trained["step_us"].items()},
        "training_failed": 0, "training_flags": trained["flags"],
        "tcode": tcode, "trim_code": trim, "deskew_code": deskew[victim], "boost_code": boost,
        "deskew_code_min": min(deskew), "deskew_code_max": max(deskew),
        "gate_cycle": trained["gate_cycle"], "gate_fine_code": trained["gate_fine"],
        "model_tcode": centred["tcode"], "model_trim": centred["trim"],
        "model_deskew_code": centred["deskew"][victim], "model_boost": centred["boost"],
        "best_tcode": best["tcode"], "best_trim": best["trim"], "best_deskew_code": best["deskew"],
        "best_boost": best["boost"], "best_room_ps": best["room_ps"],
        "trip_mv": centred["trip_mv"], "window_middle_mv": centred["middle_mv"],
        "trip_error_mv": centred["trip_minus_middle_mv"],
        "equal_high_mv": centred["equal_high_mv"], "equal_low_mv": centred["equal_low_mv"],
        "tcode_window_low": window[0] if window else math.nan,
        "tcode_window_high": window[1] if window else math.nan,
        "ps_per_mv": found["ps_per_mv"], "worst_offset_mv": params["offset"]["worst_mv"],
        "offset_sigma_mv": params["offset"]["sigma_mv"], "offset_samples": int(params["offset"]["samples"]),
        "bathtub_width_1e12_ps": found.get("bathtub_width_1e12_ps", math.nan),
        "log10_ber_at_slice": found.get("log10_ber_at_slice", math.nan),
        "tcode_10db": centred_longer["tcode"], "deskew_code_10db": centred_longer["deskew"][victim],
        "boost_10db": centred_longer["boost"],
        "margin_change_side_ps": found["margin_change_side_ps"],
        "margin_departure_side_ps": found["margin_departure_side_ps"],
        "margin_gap_centre_ps": found["margin_gap_centre_ps"],
        "prbs7_gap_ps": found["prbs7_gap_ps"], "worst_gap_ps": found["worst_gap_ps"],
        "worst_tcode_window_low": worst_window[0] if worst_window else math.nan,
        "worst_tcode_window_high": worst_window[1] if worst_window else math.nan,
        "worst_change_pattern": found["worst_change_pattern"].code,
        "worst_departure_pattern": found["worst_departure_pattern"].code,
        "prbs7_closing_offset_mv": closing_mv,
        "settling_ui": searched.settling_ui, "searched_patterns": len(searched.candidates),
        "searched_bursts": len(searched.bursts), "directed_patterns": len(directed.placed),
        "directed_errors_model": int(np.count_nonzero(~verdicts["right"])),
        "cpu_pattern_search_s": cpu_search,
    }
    if lane is not None:
        figures.update({"lane_prediction_gap_ps": lane["gap_ps"],
                        "lane_prediction_margin_ps": lane["margin_ps"],
                        "lane_prediction_errors": lane["errors_expected"]})
    codes = {"tcode": tcode, "deskew": deskew[victim], "trim": trim,
             "gate_cycle": trained["gate_cycle"], "gate_fine": trained["gate_fine"], "boost": boost}
    return figures, codes, lane, found.get("bathtub")


def codes_text(tcode, deskew, trim):
    return f"tcode {tcode}, deskew {' '.join(str(code) for code in deskew)}, trim {trim}"


def write_directed(directed, verdicts, path, corner_name, codes):
    """The directed burst for the lane: the victim's and the coupled neighbours' data bits, the
    patterns placed in it and the model's reading of every bit."""
    def bits(array):
        return "".join(str(int(bit)) for bit in array)

    text = {
        "generator": f"benches/receiver.py at {corner_name} (model.patterns.directed, {codes})",
        "dq1": bits(directed.data),
        **{pin: bits(directed.neighbours[pin]) for pin in patterns.COUPLED},
        "placed": [{"bit": at, "pattern": candidate.name, "code": candidate.code}
                   for candidate, at in directed.placed],
        "model_right": bits(verdicts["right"]),
    }
    path.write_text(json.dumps(text, indent=1) + "\n")


def bathtub_plot(curve, break_ps, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    ber = np.maximum(np.asarray(curve["ber"]), 1e-30)
    axis.semilogy(curve["position_ps"], ber, color="tab:blue")
    axis.axhline(1e-12, color="tab:red", linewidth=0.8, linestyle="--")
    axis.axvline(break_ps, color="tab:gray", linewidth=0.8)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("slice from the bit's strobe-copy edge (ps)")
    axis.set_ylabel("estimated BER")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "lane"))
    characterise.add_corner_arguments(parser)
    characterise.add_wire_arguments(parser)
    parser.add_argument("--minutes", type=float, default=LANE_MINUTES, help="limit of the lane run")
    args = parser.parse_args()
    corner = characterise.setup_corner(args)
    run = corner.run

    try:
        characterisation = characterise.Characterisation(corner)
        parameters, block_figures = characterisation.run()
        cpu_blocks = cpu_seconds()
        print_figures(block_figures)
        for deck, seconds in characterisation.simulator.cpu.items():
            print(f"cpu_{deck}_s = {seconds:.1f}")
        parameters_path = run / f"block_parameters_{corner.name}.json"
        parameters_path.write_text(json.dumps(parameters, indent=1) + "\n")

        parameters["offset"], offset_cpu = offset_draw(corner, run / "offset", mismatch.SEEDS[:OFFSET_SEEDS])
        cpu_offset = cpu_seconds() - cpu_blocks
        parameters_path.write_text(json.dumps(parameters, indent=1) + "\n")

        figures, codes, prediction, curve = run_model(parameters, run, corner.name)
        if curve is not None:
            bathtub_plot(curve, parameters["steering"]["break_ps"], run / f"bathtub_{corner.name}.png",
                         f"{corner.name}, 8 dB, {parameters['offset']['worst_mv']:.1f} mV offset, "
                         f"tcode {codes['tcode']}, deskew {codes['deskew']}")
        cpu_model = cpu_seconds() - cpu_blocks - cpu_offset
    except (MeasureError, ModelError, training.TrainingError, OSError, KeyError) as error:
        print(f"{args.mode} bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    total = cpu_blocks + cpu_offset + cpu_model
    print_figures(offset_cpu)
    print(f"cpu_blocks_s = {cpu_blocks:.1f}\ncpu_offset_s = {cpu_offset:.1f}\ncpu_model_s = {cpu_model:.1f}")
    if args.mode == "model":
        print(f"cpu_s = {total:.1f}")
        return 0
    # The lane prints its own figures, cpu_s among them, so the model part's total is renamed.
    print(f"model_cpu_s = {total:.1f}", flush=True)
    codes = {"boost": DEFAULT_CODES["boost"], **codes}
    print("lane_codes = " + " ".join(f"{key}:{value}" for key, value in codes.items()), file=sys.stderr)

    # the model writes its directed burst only once training has passed
    directed = None
    if figures.get("training_failed"):
        print("lane bench: training failed, so there is no directed burst and the lane has no gap_ps",
              file=sys.stderr)
    else:
        try:
            directed = read_directed(run / "directed_burst.json")
        except MeasureError as error:
            print(f"lane bench failed: {error}", file=sys.stderr)
            return 1

    # the lane's trip_bias operating point runs before the lane writes its own .spiceinit
    folder = characterise.Simulator(run / "lane").folder
    try:
        result = run_lane(folder, corner.header, corner.netlist, corner.vdd, codes, args.minutes,
                          plot=run / f"eye_held_{corner.name}.png", title=corner.name, spice=corner.spice,
                          directed=directed)
    except (MeasureError, ValueError, subprocess.TimeoutExpired, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    break_ps = parameters["steering"]["break_ps"]
    if "directed_gap_ps" in result:
        print_figures({"directed_lane_margin_ps": lane_margin(result, break_ps, "directed_")})

    # The model predicts the lane on the PRBS7 burst alone, so the agreement is taken there.
    if "lane_prbs7_gap_ps" not in result:
        print("lane bench: the lane measured no time gap on the PRBS7 burst, so no agreement figure",
              file=sys.stderr)
        print_figures({"total_cpu_s": cpu_seconds()})
        return 0

    measured_margin = lane_margin(result, break_ps)
    print_figures({"lane_margin_ps": measured_margin})
    if prediction is None:
        print("lane bench: the model made no prediction, so no agreement figure", file=sys.stderr)
        print_figures({"total_cpu_s": cpu_seconds()})
        return 0

    gap_error = error_pct(prediction["gap_ps"], result["lane_prbs7_gap_ps"])
    margin_error = error_pct(prediction["margin_ps"], measured_margin)
    print_figures({"gap_error_pct": abs(gap_error), "gap_error_signed_pct": gap_error,
                   "margin_error_pct": abs(margin_error), "margin_error_signed_pct": margin_error,
                   "total_cpu_s": cpu_seconds()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
