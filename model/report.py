#!/usr/bin/env python3
"""Run the receiver's timing model at one corner and print its figures as name = value."""

import argparse
import json
import math
import resource
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, margin, pulse, search, tables, timing  # noqa: E402
from model.blocks import CENTRE_CODE, DATA_DRIVER_OHM, STROBE_DRIVER_OHM, ModelError  # noqa: E402

LANE_CODES = {"tcode": CENTRE_CODE, "deskew": CENTRE_CODE, "trim": CENTRE_CODE}


def static_levels(params):
    """Static lows at the pad and at rx (V) from the model, and the DC divider's (V)."""
    result = {}
    names = pulse.channel_names(8)
    vddq = params["vdd"]
    for kind, name, source, termination in (
            ("data", names["coupled"], DATA_DRIVER_OHM, params["termination_ohm"]),
            ("strobe", names["single"], STROBE_DRIVER_OHM, params["termination_strobe_ohm"])):
        ladder_ohm = float(pulse.channel.design()[name].resistance.sum())
        swing = vddq * pulse.static_level(name, source, termination)
        result[f"{kind}_low_pad_v"] = vddq - swing
        result[f"{kind}_low_divider_v"] = vddq - vddq * termination / (source + ladder_ohm + termination)
        result[f"{kind}_low_rx_v"] = vddq - swing * blocks.rx_factor(params, kind == "strobe")
    return result


def run(params, current=None, losses=(8, 10), skews_ps=None, receiver_offset_mv=0.0,
        table_folder=None, with_levers=True):
    params = blocks.load(params)
    current = {**LANE_CODES, **(current or {})}
    result = {"pulse_error_pct": pulse.check_against_s21("channel_8db")}
    result.update(static_levels(params))

    lever_boost = None
    for loss_db in losses:
        tag = "" if loss_db == 8 else f"_{loss_db}db"
        byte, trained = search.centre_boost(timing.Byte(params, loss_db, skews_ps, receiver_offset_mv, boost=0))
        found = margin.figures(byte, trained["tcode"], trained["deskew"], trained["trim"])
        # the current codes take the trained boost unless they name one
        current_byte = byte.at_boost(current["boost"]) if "boost" in current else byte
        if loss_db == 8:
            lever_boost = current_byte.boost
        at_current = margin.figures(current_byte, current["tcode"])
        result[f"codes{tag}"] = {key: trained[key] for key in ("tcode", "deskew", "trim", "boost")}
        result[f"boost_window_ps{tag}"] = trained["boost_windows_ps"]
        result[f"tcode_window{tag}"] = trained["tcode_window"]
        result[f"tcode_window_first{tag}"] = trained["tcode_window_first"]
        for key in ("equal_high_mv", "equal_low_mv", "middle_mv", "trip_mv", "trip_minus_middle_mv"):
            result[f"{key}{tag}"] = trained[key]
        for key in ("gap_ps", "gap_offset_ps", "margin_ps", "ps_per_mv", "bathtub_width_1e12_ps",
                    "log10_ber_at_slice"):
            if key in found:
                result[f"{key}{tag}"] = found[key]
        result[f"margin_current_tcode_ps{tag}"] = at_current["margin_ps"]
        result[f"gap_offset_current_tcode_ps{tag}"] = at_current["gap_offset_ps"]

        try:
            lane = margin.predict_lane(current_byte, current["tcode"], current["deskew"], current["trim"])
            result[f"lane_current{tag}"] = lane
        except ModelError as error:
            result[f"lane_current{tag}"] = {"error": str(error)}
        result[f"lane_trained{tag}"] = margin.predict_lane(byte, trained["tcode"],
                                                            trained["deskew"], trained["trim"])
        if loss_db == 8 and table_folder is not None:
            tables.write(byte, table_folder, trained["tcode"], trained["trim"])

    if with_levers:
        base, ranked = margin.levers(params, current["tcode"], 8, skews_ps, boost=lever_boost)
        result["lever_base_margin_ps"] = base
        result["levers"] = ranked
    return result


def _lines(result):
    for key, value in result.items():
        if isinstance(value, float):
            yield f"{key} = {value:.4g}" if math.isfinite(value) else f"{key} = {value}"
        elif isinstance(value, dict):
            for inner, item in value.items():
                if isinstance(item, float):
                    yield f"{key}.{inner} = {item:.4g}"
                else:
                    yield f"{key}.{inner} = {item}"
        elif key == "levers":
            for rank, row in enumerate(value, 1):
                yield (f"lever_{rank} = {row['lever']}: margin {row['margin_ps']:.2f} ps, "
                       f"gain {row['gain_ps']:+.2f} ps, tcode {row['tcode']}")
        else:
            yield f"{key} = {value}"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="block parameters (JSON)")
    parser.add_argument("--codes", help="current codes as JSON, e.g. '{\"tcode\": 16, \"boost\": 2}'")
    parser.add_argument("--skews", help="eight skews in ps, comma-separated")
    parser.add_argument("--receiver-offset", type=float, default=0.0, help="strobe receiver offset, mV")
    parser.add_argument("--tables", help="folder for the logic's pass tables")
    parser.add_argument("--no-levers", action="store_true")
    args = parser.parse_args(argv)
    try:
        codes = json.loads(args.codes) if args.codes else None
        skews = [float(value) for value in args.skews.split(",")] if args.skews else None
        result = run(args.blocks, codes, skews_ps=skews, receiver_offset_mv=args.receiver_offset,
                     table_folder=args.tables, with_levers=not args.no_levers)
    except (ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in _lines(result):
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
