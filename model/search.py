"""Centring of the trip code, the strobe trim and each bit's deskew code on the model.

    side(parity) = min(break_ps - latest change, earliest departure - break_ps)
    deskew = argmax over codes of min(side(even), side(odd))
    window(boost) = least gap over the bits at the codes centred at that boost
    boost = argmax window(boost), the lower code on a tie

The order is the logic's: a coarse search over trip and deskew codes together, the trip code
at the deskew code it found, trim, deskew, the trip code again, then the deskew again.
"""

import math

import numpy as np

from model import front_end, timing
from model.blocks import CENTRE_CODE, CODES, ModelError, code, trip_mv


TCODE_REACH = 4
# Every fourth code from 2, on both axes of the coarse search
COARSE_CODES = tuple(range(2, CODES, 4))


def deskew_list(deskew, bits=timing.Byte.BITS):
    if np.ndim(deskew) == 0:
        return [code(deskew, name="deskew code")] * bits
    if len(deskew) != bits:
        raise ModelError(f"deskew codes must list {bits} bits, not {len(deskew)}")
    return [code(value, name="deskew code") for value in deskew]


def window_middle(byte, deskew, trim=CENTRE_CODE):
    """Equal states worst over every bit's no-change bits, and the middle between them (mV)."""
    deskew = deskew_list(deskew)
    high, low = [], []
    for lane_bit in range(byte.BITS):
        bit = byte.bit(lane_bit)
        states = timing.equal_states(bit, byte.edges(lane_bit, deskew[lane_bit], trim))
        high.append(states["equal_high_mv"])
        low.append(states["equal_low_mv"])
    equal_high, equal_low = min(high), max(low)
    return {"equal_high_mv": equal_high, "equal_low_mv": equal_low,
            "middle_mv": (equal_high + equal_low) / 2}


def nearest_tcode(params, middle_mv):
    trips = np.asarray(params["comparator"]["trip_mv"])
    return int(np.argmin(np.abs(trips - middle_mv)))


def parity_margins(bit, change, departure, break_ps):
    """Deterministic margin of even and odd data bits: min(slice - latest change, earliest
    departure - slice), for each column of change and departure."""
    result = []
    for mask in (bit.even, ~bit.even):
        changes = np.where(np.isnan(change[mask]), -np.inf, change[mask]).max(axis=0)
        departures = np.where(np.isnan(departure[mask]), np.inf, departure[mask]).min(axis=0)
        result.append(np.minimum(break_ps - changes, departures - break_ps))
    return result


def tcode_passes(byte, deskew, trim=CENTRE_CODE):
    """(bits, 32) flags: every data bit of that DQ, even and odd, read at each trip code."""
    deskew = deskew_list(deskew)
    break_ps = byte.params["steering"]["break_ps"]
    flags = np.zeros((byte.BITS, CODES), dtype=bool)
    for lane_bit in range(byte.BITS):
        bit = byte.bit(lane_bit)
        edges = byte.edges(lane_bit, deskew[lane_bit], trim)
        for tcode in range(CODES):
            trip = trip_mv(byte.params, tcode)
            change, departure = bit.times(trip, trip, edges)
            flags[lane_bit, tcode] = timing.passes(change, departure, break_ps)
    return flags


def pass_region(byte, trim=CENTRE_CODE):
    """(deskew codes, trip codes) flags over every code: a majority of the bits read every data
    bit, even and odd, with every deskew code alike."""
    break_ps = byte.params["steering"]["break_ps"]
    count = np.zeros((CODES, CODES), dtype=int)
    for lane_bit in range(byte.BITS):
        bit = byte.bit(lane_bit)
        edges = byte.edges_all_codes(lane_bit, trim)
        for tcode in range(CODES):
            trip = trip_mv(byte.params, tcode)
            change, departure = bit.times(trip, trip, edges)
            count[:, tcode] += timing.passes(change, departure, break_ps)
    return count > byte.BITS / 2


def region_extent(region):
    """Longest run of the pass region along the trip codes and along the deskew codes, in codes."""
    def longest(rows):
        runs = [longest_run(row) for row in rows]
        return max((run[1] - run[0] + 1 for run in runs if run is not None), default=0)
    region = np.asarray(region, dtype=bool)
    return {"tcode": longest(region), "deskew": longest(region.T)}


def coarse_passes(byte, trim=CENTRE_CODE):
    """(trip codes, deskew codes) flags on the coarse grid: a majority of the bits read every
    data bit, even and odd, with every deskew code alike."""
    break_ps = byte.params["steering"]["break_ps"]
    count = np.zeros((len(COARSE_CODES), len(COARSE_CODES)), dtype=int)
    for lane_bit in range(byte.BITS):
        bit = byte.bit(lane_bit)
        edges = byte.edges_all_codes(lane_bit, trim)[:, list(COARSE_CODES)]
        for row, tcode in enumerate(COARSE_CODES):
            trip = trip_mv(byte.params, tcode)
            change, departure = bit.times(trip, trip, edges)
            count[row] += timing.passes(change, departure, break_ps)
    return count > byte.BITS / 2


def coarse_codes(byte, trim=CENTRE_CODE):
    """Trip and deskew code of the coarse search, as the logic finds them, or None where no
    grid point passes.

    Each trip code's first longest run of passing deskew codes is taken, in sweep order (trip
    code outer, both rising). The first trip code with the longest run and the adjacent ones
    whose runs are as long give the trip code in their middle and the deskew code at the mean
    centre of the first and last of those runs.
    """
    return coarse_choice(coarse_passes(byte, trim))


def coarse_choice(flags):
    """coarse_codes on the grid's flags, (trip code, deskew code) rows and columns."""
    first = last = None
    tied = False
    for column, row in enumerate(flags):
        run = longest_run(row)
        width = None if run is None else run[1] - run[0]
        best = None if first is None else first[1][1] - first[1][0]
        longer = width is not None and (best is None or width > best)
        level = width is not None and tied and width == best
        if longer:
            first = (column, run)
        if longer or level:
            last = (column, run)
        tied = longer or level
    if first is None:
        return None
    (first_column, first_run), (last_column, last_run) = first, last
    tcode = (COARSE_CODES[first_column] + COARSE_CODES[last_column] + 1) // 2
    deskew = (sum(COARSE_CODES[index] for index in (*first_run, *last_run)) + 2) // 4
    return tcode, deskew


def window(flags, around=None):
    """The run of passing codes holding `around`, or else the widest one: (low, high) or None."""
    flags = np.asarray(flags, dtype=bool)
    runs, start = [], None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if not runs:
        return None
    if around is not None:
        for low, high in runs:
            if low <= around <= high:
                return (low, high)
    return max(runs, key=lambda run: (run[1] - run[0], -abs((run[0] + run[1]) / 2 - CENTRE_CODE)))


def longest_run(flags, low=0, high=None):
    """The first longest run of passing codes within low to high, as the logic's sweep finds
    it: (low, high) or None."""
    high = len(flags) - 1 if high is None else high
    best, start = None, None
    for index in range(low, high + 2):
        passing = index <= high and bool(flags[index])
        if passing and start is None:
            start = index
        elif not passing and start is not None:
            if best is None or index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = None
    return best


def run_centre(run):
    return (run[0] + run[1] + 1) // 2


def centre_deskew(byte, lane_bit, tcode, trim=CENTRE_CODE):
    """Deskew code with the largest deterministic margin over even and odd bits, no offset."""
    bit = byte.bit(lane_bit)
    trip = trip_mv(byte.params, tcode)
    change, departure = bit.times(trip, trip, byte.edges_all_codes(lane_bit, trim))
    even, odd = parity_margins(bit, change, departure, byte.params["steering"]["break_ps"])
    score = np.minimum(even, odd)
    best = np.flatnonzero(score == score.max())
    chosen = int(best[np.argmin(np.abs(best - CENTRE_CODE))])
    return chosen, float(score[chosen])


def centre_trim(byte, tcode):
    """Trim code that gives even and odd bits one centre: the one whose best deskew code leaves
    the largest margin on both parities of the worst bit.

    Window centres from a PRBS7 burst are not used directly, because a parity whose bits never
    depart has a window with no late edge.
    """
    trip = trip_mv(byte.params, tcode)
    break_ps = byte.params["steering"]["break_ps"]
    scores = np.full(CODES, np.inf)
    for trim in range(CODES):
        for lane_bit in range(byte.BITS):
            bit = byte.bit(lane_bit)
            change, departure = bit.times(trip, trip, byte.edges_all_codes(lane_bit, trim))
            even, odd = parity_margins(bit, change, departure, break_ps)
            scores[trim] = min(scores[trim], np.minimum(even, odd).max())
    best = np.flatnonzero(scores == scores.max())
    return int(best[np.argmin(np.abs(best - CENTRE_CODE))])


def centre(byte):
    """Trained codes and the trip window as the logic would find them on this model.

    The trip code is centred in the passing window within 4 codes of the coarse search's
    trip code, first on a majority of the bits at its deskew code and then on every bit at the
    trained deskew codes within 4 codes of the first centre. The deskew is centred at the first
    trip code and again at the final one. The comparator's inertia makes the window lopsided
    about the middle of the equal states, so that middle only stands in where no code passes.
    Where the coarse search finds nothing the logic fails, and the model goes on from codes 16.
    """
    coarse = coarse_codes(byte)
    coarse_tcode, coarse_deskew = (CENTRE_CODE, CENTRE_CODE) if coarse is None else coarse
    start = [coarse_deskew] * byte.BITS
    first = window_middle(byte, start)
    majority = tcode_passes(byte, start).sum(axis=0) > byte.BITS / 2
    window_first = longest_run(majority, max(coarse_tcode - TCODE_REACH, 0),
                               min(coarse_tcode + TCODE_REACH, CODES - 1))
    tcode_first = run_centre(window_first) if window_first else nearest_tcode(byte.params, first["middle_mv"])

    trim = centre_trim(byte, tcode_first)
    deskew, deskew_margin = [], []
    for lane_bit in range(byte.BITS):
        chosen, margin = centre_deskew(byte, lane_bit, tcode_first, trim)
        deskew.append(chosen)
        deskew_margin.append(margin)

    middle = window_middle(byte, deskew, trim)
    every = tcode_passes(byte, deskew, trim).all(axis=0)
    near = longest_run(every, max(tcode_first - TCODE_REACH, 0), min(tcode_first + TCODE_REACH, CODES - 1))
    tcode = run_centre(near) if near else tcode_first
    trip = trip_mv(byte.params, tcode)

    deskew_first = deskew
    deskew, deskew_margin = [], []
    for lane_bit in range(byte.BITS):
        chosen, margin = centre_deskew(byte, lane_bit, tcode, trim)
        deskew.append(chosen)
        deskew_margin.append(margin)
    return {
        "tcode": tcode, "tcode_first": tcode_first, "trim": trim, "deskew": deskew,
        "deskew_first": deskew_first, "coarse": coarse, "deskew_margin_ps": deskew_margin,
        "tcode_window": window(every, tcode), "tcode_window_first": window_first,
        "equal_high_mv": middle["equal_high_mv"], "equal_low_mv": middle["equal_low_mv"],
        "middle_mv": middle["middle_mv"], "trip_mv": trip,
        "trip_minus_middle_mv": trip - middle["middle_mv"],
    }


# Boost

def byte_window(byte, centred):
    """Least gap (ps) over the byte's bits at the centred codes with no offset: the earliest
    departure less the latest change, -inf where some change never crosses."""
    trip = trip_mv(byte.params, centred["tcode"])
    deskew = deskew_list(centred["deskew"])
    least = math.inf
    for lane_bit in range(byte.BITS):
        edges = byte.edges(lane_bit, deskew[lane_bit], centred["trim"])
        change, departure = byte.bit(lane_bit).times(trip, trip, edges)
        if np.any(np.isinf(change)):
            return -math.inf
        least = min(least, timing.gap(change, departure)["gap_ps"])
    return least


def best_boost(bytes_by_code, centred=None, window=byte_window):
    """Boost code whose byte has the widest window, and every code's window (ps).

    bytes_by_code maps boost codes to the same byte at each code, and centred, when given, maps
    them to search.centre of those bytes. window(byte, centred) gives a byte's window. Ties go
    to the lower code.
    """
    if not isinstance(bytes_by_code, dict) or not bytes_by_code:
        raise ModelError("best_boost needs a dict of bytes by boost code")
    windows = {}
    for boost in sorted(front_end.boost_code(value) for value in bytes_by_code):
        byte = bytes_by_code[boost]
        if centred is not None and boost not in centred:
            raise ModelError(f"no centred codes at boost code {boost}")
        found = centre(byte) if centred is None else centred[boost]
        width = float(window(byte, found))
        if math.isnan(width):
            raise ModelError(f"the window at boost code {boost} is not a number")
        windows[boost] = width
    best = max(windows, key=lambda boost: (windows[boost], -boost))
    return best, windows


def centre_boost(byte):
    """The model's centring at the boost code whose window is widest: that code's byte and its
    centred codes, with the boost and every code's window added."""
    bytes_by_code = {boost: byte.at_boost(boost) for boost in range(front_end.BOOST_CODES)}
    centred = {boost: centre(other) for boost, other in bytes_by_code.items()}
    boost, windows = best_boost(bytes_by_code, centred)
    return bytes_by_code[boost], {**centred[boost], "boost": boost, "boost_windows_ps": windows}
