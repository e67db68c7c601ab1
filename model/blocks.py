"""Block parameters of one corner: loading, checks and the quantities derived from them.

    rx share = (termination - series) / termination
    strobe path(code) = receiver + gate_delay + byte_wire + deskew(code)
    receiver = receiver_rise + shift (rising sl),  receiver_fall - shift (falling sl)
    shift = ps_per_mv * (receiver offset + (trim - 16) * trim_step)
    gate(fine) = gate_code0 + gate_fine[fine] - gate_fine[0]
"""

import copy
import json
import math
import numbers
from pathlib import Path

import numpy as np

UI_PS = 125.0
CODES = 32
FINE_CODES = 8
CENTRE_CODE = 16

# Bench DRAM open-drain pull-downs
DATA_DRIVER_OHM = 90.0
STROBE_DRIVER_OHM = 180.0

SCHEMA = {
    "corner": str,
    "vdd": float,
    "temp": float,
    "res_scale": float,
    "cap_scale": float,
    "wire_scale": float,
    "termination_ohm": float,
    "termination_strobe_ohm": float,
    "series_ohm": float,
    "comparator": {
        "trip_mv": CODES,
        "gain": float,
        "lowpass_ps": float,
        "delay_rise_ps": float,
        "delay_fall_ps": float,
        "departure_mv": float,
        "strobe_route_ps": float,
    },
    "strobe_path": {
        "receiver_rise_ps": float,
        "receiver_fall_ps": float,
        "gate_delay_ps": float,
        "byte_wire_ps": float,
        "deskew_rise_ps": CODES,
        "deskew_fall_ps": CODES,
        "trim_step_mv": float,
        "ps_per_mv": float,
        "gate_fine_ps": FINE_CODES,
        "gate_code0_ps": float,
    },
    "steering": {"tg_delay_ps": float, "break_ps": float},
    "offset": {"worst_mv": float, "sigma_mv": float, "samples": float},
}

POSITIVE = {
    "vdd", "res_scale", "cap_scale", "wire_scale", "termination_ohm", "termination_strobe_ohm",
    "series_ohm", "comparator.gain", "comparator.lowpass_ps", "comparator.delay_rise_ps",
    "comparator.delay_fall_ps", "strobe_path.trim_step_mv", "offset.samples",
}
NOT_NEGATIVE = {
    "comparator.departure_mv", "comparator.strobe_route_ps", "strobe_path.receiver_rise_ps",
    "strobe_path.receiver_fall_ps", "strobe_path.gate_delay_ps", "strobe_path.byte_wire_ps",
    "strobe_path.ps_per_mv", "strobe_path.gate_code0_ps", "steering.tg_delay_ps",
    "steering.break_ps", "offset.worst_mv", "offset.sigma_mv",
}


class ModelError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


def _check(tree, schema, prefix):
    if not isinstance(tree, dict):
        raise ModelError(f"{prefix or 'block parameters'} must be a dict")
    checked = {}
    for key, kind in schema.items():
        name = f"{prefix}{key}"
        if key not in tree:
            raise ModelError(f"block parameter {name} is missing")
        value = tree[key]
        if isinstance(kind, dict):
            checked[key] = _check(value, kind, f"{name}.")
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise ModelError(f"{name} must be a non-empty string")
            checked[key] = value
        elif isinstance(kind, int):
            if not isinstance(value, (list, tuple)) or len(value) != kind:
                count = len(value) if isinstance(value, (list, tuple)) else "not a list"
                raise ModelError(f"{name} must hold {kind} numbers ({count})")
            checked[key] = [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]
        else:
            number = _number(value, name)
            if name in POSITIVE and number <= 0:
                raise ModelError(f"{name} must be positive, not {number}")
            if name in NOT_NEGATIVE and number < 0:
                raise ModelError(f"{name} must not be negative, not {number}")
            checked[key] = number
    return checked


def check(params):
    """Checked deep copy with every figure as a float; extra keys are kept."""
    checked = _check(params, SCHEMA, "")
    if checked["series_ohm"] >= min(checked["termination_ohm"], checked["termination_strobe_ohm"]):
        raise ModelError("series_ohm must be smaller than both terminations")
    for key in ("deskew_rise_ps", "deskew_fall_ps", "gate_fine_ps"):
        if min(checked["strobe_path"][key]) < 0:
            raise ModelError(f"strobe_path.{key} holds a negative delay")
    leave = [key for key in ("leave_rise_ps", "leave_fall_ps") if key in params["comparator"]]
    if len(leave) == 1:
        raise ModelError(f"comparator.{leave[0]} is given without its other edge")
    for key in leave:
        if _number(params["comparator"][key], f"comparator.{key}") <= 0:
            raise ModelError(f"comparator.{key} must be positive")
    slew_table(params)
    inertia_law(params)
    # front_end takes ModelError from this module, so it comes in here
    from model import front_end
    equaliser = front_end.check(params)
    result = copy.deepcopy(dict(params))
    for key, value in checked.items():
        if isinstance(value, dict):
            result[key] = {**params[key], **value}
        else:
            result[key] = value
    result["equaliser"]["codes"] = equaliser["codes"]
    return result


def load(source):
    """Block parameters from a dict, a JSON text file or its path."""
    if isinstance(source, dict):
        return check(source)
    path = Path(source)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        tree = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    return check(tree)


def with_changes(params, **changes):
    """Copy with dotted keys replaced, e.g. with_changes(p, **{"comparator.lowpass_ps": 100})."""
    result = copy.deepcopy(params)
    for dotted, value in changes.items():
        node = result
        *path, last = dotted.split(".")
        for key in path:
            node = node[key]
        if last not in node:
            raise ModelError(f"no block parameter {dotted}")
        node[last] = value
    return check(result)


# Derived quantities

def rx_factor(params, strobe=False):
    """Share of the pad's swing seen at rx, behind the series resistor."""
    termination = params["termination_strobe_ohm" if strobe else "termination_ohm"]
    return (termination - params["series_ohm"]) / termination


def departure_delays(params):
    """Comparator delays (rise, fall) to out leaving its rail by 10 % of vdd, which is where a
    departure is read.

    Parameter sets without the leave figures use the mid-rail delays, which place every
    departure later by the output's own edge.
    """
    comparator = params["comparator"]
    if "leave_rise_ps" in comparator and "leave_fall_ps" in comparator:
        return comparator["leave_rise_ps"], comparator["leave_fall_ps"]
    return comparator["delay_rise_ps"], comparator["delay_fall_ps"]


def slew_table(params):
    """The comparator's delays against the input's slope at the crossing, or None without one.

    Returns {"fall": (slopes, delays, leaves), "rise": ...} as arrays, slopes rising (mV/ps).
    """
    table = params["comparator"].get("slew")
    if table is None:
        return None
    if not isinstance(table, dict):
        raise ModelError("comparator.slew must be a dict")
    found = {}
    for sense in ("fall", "rise"):
        entry = table.get(sense)
        if not isinstance(entry, dict):
            raise ModelError(f"comparator.slew.{sense} is missing")
        columns = []
        for key in ("slope_mv_per_ps", "delay_ps", "leave_ps"):
            values = entry.get(key)
            if not isinstance(values, (list, tuple)) or len(values) < 2:
                raise ModelError(f"comparator.slew.{sense}.{key} must list at least two numbers")
            columns.append([_number(value, f"comparator.slew.{sense}.{key}") for value in values])
        slopes, delays, leaves = columns
        if not len(slopes) == len(delays) == len(leaves):
            raise ModelError(f"comparator.slew.{sense} lists of unequal length")
        if slopes[0] <= 0 or any(b <= a for a, b in zip(slopes, slopes[1:])):
            raise ModelError(f"comparator.slew.{sense}.slope_mv_per_ps must rise from above zero")
        if min(delays) <= 0 or min(leaves) <= 0:
            raise ModelError(f"comparator.slew.{sense} holds a delay that is not positive")
        found[sense] = tuple(np.asarray(column, dtype=float) for column in columns)
    return found


INERTIA_KEYS = ("tau_ps", "clip_low_mv", "clip_high_mv", "threshold_rise_mv", "threshold_fall_mv",
                "delay_rise_ps", "delay_fall_ps", "leave_rise_ps", "leave_fall_ps")


def inertia_law(params):
    """The comparator's inertia law (model/inertia.py), checked, or None without one."""
    found = params["comparator"].get("inertia")
    if found is None:
        return None
    if not isinstance(found, dict):
        raise ModelError("comparator.inertia must be a dict")
    law = {key: _number(found.get(key), f"comparator.inertia.{key}") for key in INERTIA_KEYS}
    # the zero of a peaking comparator; a law without one is a single pole
    if "zero_ratio" in found:
        law["zero_ratio"] = _number(found["zero_ratio"], "comparator.inertia.zero_ratio")
        if law["zero_ratio"] < 0:
            raise ModelError(f"comparator.inertia.zero_ratio must not be negative, not {law['zero_ratio']}")
    for key in INERTIA_KEYS:
        if key.startswith("threshold"):
            # a peaking comparator answers a pulse that only reaches its trip point, so its
            # thresholds may sit a little below zero
            clip = min(law["clip_low_mv"], law["clip_high_mv"])
            if not -clip < law[key] < clip:
                raise ModelError(f"comparator.inertia.{key} must lie inside both clips")
        elif law[key] <= 0:
            raise ModelError(f"comparator.inertia.{key} must be positive, not {law[key]}")
    return law


def at_slope(slopes, values, slope):
    """Delay at the input's slope (mV/ps, either sign), log-linear between the table's points and
    held at its ends. NaN slopes take the slowest point."""
    slope = np.abs(np.asarray(slope, dtype=float))
    slope = np.where(np.isfinite(slope) & (slope > 0), slope, slopes[0])
    return np.interp(np.log(slope), np.log(slopes), values)


def receiver_ps(params, rising, trim=CENTRE_CODE, receiver_offset_mv=0.0):
    """Strobe crossing at rx to the rising (even-bit) or falling sl edge.

    A positive receiver offset delays rising sl edges and advances falling ones; the trim
    adds (trim - 16) steps to it.
    """
    path = params["strobe_path"]
    trim = _code(trim, CODES, "trim code")
    offset = receiver_offset_mv + (trim - CENTRE_CODE) * path["trim_step_mv"]
    shift = path["ps_per_mv"] * offset
    return path["receiver_rise_ps"] + shift if rising else path["receiver_fall_ps"] - shift


def strobe_path_ps(params, code, rising, trim=CENTRE_CODE, receiver_offset_mv=0.0):
    """Strobe crossing at rx to the sl_copy edge for a rising (even-bit) or falling sl edge."""
    path = params["strobe_path"]
    code = _code(code, CODES, "deskew code")
    deskew = path["deskew_rise_ps"][code] if rising else path["deskew_fall_ps"][code]
    return (receiver_ps(params, rising, trim, receiver_offset_mv) + path["gate_delay_ps"]
            + path["byte_wire_ps"] + deskew)


def gate_delay_ps(params, fine):
    """gate_in to gate at a fine code, anchored at gate_code0_ps."""
    path = params["strobe_path"]
    fine = _code(fine, FINE_CODES, "gate fine code")
    return path["gate_code0_ps"] + path["gate_fine_ps"][fine] - path["gate_fine_ps"][0]


def trip_mv(params, tcode):
    return params["comparator"]["trip_mv"][_code(tcode, CODES, "tcode")]


def residual_trim_ps(params):
    path = params["strobe_path"]
    return 0.5 * path["trim_step_mv"] * path["ps_per_mv"]


def _code(value, count, name):
    numeric = isinstance(value, numbers.Real) and not isinstance(value, bool)
    number = float(value) if numeric else math.nan
    if not math.isfinite(number) or number != int(number) or not 0 <= number < count:
        raise ModelError(f"{name} must be a whole number 0 to {count - 1}, not {value!r}")
    return int(number)


def code(value, count=CODES, name="code"):
    return _code(value, count, name)
