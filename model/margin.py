"""Time gap after offset, sampling margin at an estimated 1e-12, bathtub and the DR14 levers.

    L', E' = latest change, earliest departure with both trip points moved by the worst offset
             and half a trip step
    margin = min(break_ps - L', E' - break_ps) - Q sigma_j - skew - trim residual
             Q = 7.034, sigma_j = 1 ps, skew = 5 ps, each side less half a deskew step
    BER(t) = mean over bits of 1/2 erfc((t - change - a) / (sigma_j sqrt 2))
             or 1/2 erfc((departure - a - t) / (sigma_j sqrt 2)),  a = skew + trim residual
"""

import math

import numpy as np
from scipy.special import erfc

from model import blocks, search, timing
from model.blocks import CENTRE_CODE, CODES, UI_PS, ModelError, trip_mv

Q_1E12 = 7.034
JITTER_RMS_PS = 1.0
RESIDUAL_SKEW_PS = 5.0
BATHTUB_STEP_PS = 0.5


def offset_signs(worst_mv):
    return [(a * worst_mv, b * worst_mv) for a in (1, -1) for b in (1, -1)]


def lane_times(byte, lane_bit, trip_a, trip_b, deskew, trim=CENTRE_CODE, searched=None):
    """Change and departure of one DQ bit's PRBS7 burst, then of the searched patterns if any."""
    bit = byte.bit(lane_bit)
    change, departure = bit.times(trip_a, trip_b, byte.edges(lane_bit, deskew, trim))
    if searched is None:
        return change, departure
    more_change, more_departure = searched.times(lane_bit, trip_a, trip_b, deskew, trim)
    return np.concatenate([change, more_change]), np.concatenate([departure, more_departure])


def offset_gap(byte, lane_bit, tcode, deskew, trim=CENTRE_CODE, offset_mv=0.0, signs=None, searched=None):
    """Gap with both comparators' trip points moved by +-offset_mv, worst of the four signs.

    A combination in which some change never crosses gives a closed gap (-inf).
    """
    trip = trip_mv(byte.params, tcode)
    worst = None
    for offset_a, offset_b in offset_signs(offset_mv) if signs is None else signs:
        change, departure = lane_times(byte, lane_bit, trip + offset_a, trip + offset_b, deskew, trim, searched)
        try:
            found = timing.gap(change, departure)
        except ModelError:
            if not np.any(np.isinf(change)):
                raise
            found = {"latest_change_ps": math.inf, "earliest_departure_ps": float(np.nanmin(departure)),
                     "gap_ps": -math.inf}
        found.update(offset_a_mv=offset_a, offset_b_mv=offset_b, change=change, departure=departure)
        if worst is None or found["gap_ps"] < worst["gap_ps"]:
            worst = found
    return worst


def closing_offset(byte, tcode, deskew, trim=CENTRE_CODE, searched=None, reach_mv=100.0, halvings=16):
    """Least offset (mV, to reach_mv / 2**halvings) on both comparators, at its worst signs, that
    closes the gap of some DQ bit; 0 when the gap is closed already, reach_mv when it never is."""
    deskew = search.deskew_list(deskew)

    def closed(offset_mv):
        gaps = [offset_gap(byte, lane_bit, tcode, deskew[lane_bit], trim, offset_mv, searched=searched)["gap_ps"]
                for lane_bit in range(byte.BITS)]
        return min(gaps) <= 0

    if closed(0.0):
        return 0.0
    if not closed(reach_mv):
        return reach_mv
    low, high = 0.0, reach_mv
    for _ in range(halvings):
        middle = (low + high) / 2
        low, high = (low, middle) if closed(middle) else (middle, high)
    return high


def margin_1e12(params, gap_ps):
    """Half the gap less jitter at 1e-12 (1 ps rms), residual skew and the trim residual."""
    return (gap_ps / 2 - Q_1E12 * JITTER_RMS_PS - RESIDUAL_SKEW_PS
            - blocks.residual_trim_ps(params))


def trip_step_mv(params, tcode):
    """The larger trip step either side of a code."""
    trips = params["comparator"]["trip_mv"]
    return max(abs(trips[other] - trips[tcode]) for other in (tcode - 1, tcode + 1) if 0 <= other < CODES)


def deskew_step_ps(params, code):
    """The larger deskew step either side of a code, rising or falling."""
    path = params["strobe_path"]
    return max(abs(table[other] - table[code]) for table in (path["deskew_rise_ps"], path["deskew_fall_ps"])
               for other in (code - 1, code + 1) if 0 <= other < CODES)


def slice_sides(byte, lane_bit, tcode, deskew, trim=CENTRE_CODE, offset_mv=0.0, searched=None):
    """Room (ps) from the latest change to the slice and from the slice to the earliest
    departure, each at its own worst signs of the offset on the two comparators.

    The offset grows by half a trip step, since the trained code can sit that far from the best
    one, and each side loses half a deskew step for the same reason.
    """
    params = byte.params
    break_ps = params["steering"]["break_ps"]
    trip = trip_mv(params, tcode)
    offset = offset_mv + trip_step_mv(params, tcode) / 2
    change_side = departure_side = math.inf
    for offset_a, offset_b in offset_signs(offset):
        change, departure = lane_times(byte, lane_bit, trip + offset_a, trip + offset_b, deskew, trim, searched)
        change_side = min(change_side, break_ps - np.nanmax(change))
        departure_side = min(departure_side, np.nanmin(departure) - break_ps)
    half_step = deskew_step_ps(params, deskew) / 2
    return float(change_side - half_step), float(departure_side - half_step)


def margin_at_slice(params, change_side_ps, departure_side_ps):
    """The smaller side less jitter at 1e-12, residual skew and the strobe receiver's residual
    after trim.

    The bench's byte has no receiver offset, so its edges do not hold that residual and it is
    taken off here.
    """
    return (min(change_side_ps, departure_side_ps) - Q_1E12 * JITTER_RMS_PS - RESIDUAL_SKEW_PS
            - blocks.residual_trim_ps(params))


def bathtub(params, change, departure, positions=None):
    """Estimated BER per bit against the slice position (ps from the bit's own edge).

    Changes are moved late and departures early by the residual skew and trim, and every time
    carries Gaussian jitter of 1 ps rms.
    """
    change = np.asarray(change, dtype=float)
    departure = np.asarray(departure, dtype=float)
    changes = change[~np.isnan(change)]
    departures = departure[~np.isnan(departure)]
    if not np.all(np.isfinite(changes)):
        raise ModelError("a change never crosses: no bathtub")
    allowance = RESIDUAL_SKEW_PS + blocks.residual_trim_ps(params)
    if positions is None:
        low = changes.max() - 20
        high = departures.min() + 20
        positions = np.arange(min(low, high - 40), max(high, low + 40) + BATHTUB_STEP_PS / 2,
                              BATHTUB_STEP_PS)
    positions = np.atleast_1d(np.asarray(positions, dtype=float))
    sigma = JITTER_RMS_PS * math.sqrt(2)

    def tail(x):
        return 0.5 * erfc(x / sigma)

    late = tail((positions[None, :] - changes[:, None] - allowance)).sum(axis=0)
    early = tail((departures[:, None] - allowance - positions[None, :])).sum(axis=0)
    ber = (late + early) / (changes.size + departures.size)
    open_positions = positions[ber <= 1e-12]
    width = float(open_positions[-1] - open_positions[0]) if open_positions.size else 0.0
    return {"position_ps": positions, "ber": ber, "width_1e12_ps": width}


def figures(byte, tcode, deskew=None, trim=None, offset_mv=None, searched=None):
    """Gap, gap after offset, margin and bathtub of every DQ bit; the byte's worst bit leads.

    Deskew and trim default to the model's centring at this trip code. With searched patterns
    (model.patterns.Search) every figure covers their bits as well as the PRBS7 burst's.
    """
    params = byte.params
    offset_mv = params["offset"]["worst_mv"] if offset_mv is None else float(offset_mv)
    if not math.isfinite(offset_mv) or offset_mv < 0:
        raise ModelError(f"offset must be finite and not negative, not {offset_mv}")
    if trim is None:
        trim = search.centre_trim(byte, tcode)
    if deskew is None:
        deskew = [search.centre_deskew(byte, lane_bit, tcode, trim)[0] for lane_bit in range(byte.BITS)]
    deskew = search.deskew_list(deskew)

    # A change that the comparator never answers, even with no offset, closes the gap (-inf)
    rows = []
    for lane_bit in range(byte.BITS):
        plain = offset_gap(byte, lane_bit, tcode, deskew[lane_bit], trim, 0.0, searched=searched)
        moved = offset_gap(byte, lane_bit, tcode, deskew[lane_bit], trim, offset_mv, searched=searched)
        sides = slice_sides(byte, lane_bit, tcode, deskew[lane_bit], trim, offset_mv, searched)
        rows.append((lane_bit, plain, moved, sides))
    lane_bit, plain, moved, _ = min(rows, key=lambda row: (row[2]["gap_ps"], row[1]["gap_ps"]))
    change_side = min(row[3][0] for row in rows)
    departure_side = min(row[3][1] for row in rows)
    gap_offset = moved["gap_ps"]
    result = {
        "lane_bit": lane_bit, "tcode": tcode, "trim": trim, "deskew": deskew,
        "offset_mv": offset_mv,
        "gap_ps": plain["gap_ps"],
        "latest_change_ps": plain["latest_change_ps"],
        "earliest_departure_ps": plain["earliest_departure_ps"],
        "gap_offset_ps": gap_offset,
        "offset_signs_mv": (moved["offset_a_mv"], moved["offset_b_mv"]),
        "margin_change_side_ps": change_side,
        "margin_departure_side_ps": departure_side,
        "margin_ps": margin_at_slice(params, change_side, departure_side),
        "margin_gap_centre_ps": margin_1e12(params, gap_offset),
        "ps_per_mv": (plain["gap_ps"] - gap_offset) / offset_mv if offset_mv else math.nan,
    }
    if searched is not None:
        result.update(searched_figures(byte, lane_bit, tcode, deskew[lane_bit], trim, searched))
    if math.isfinite(gap_offset):
        curve = bathtub(params, moved["change"], moved["departure"])
        result["bathtub"] = curve
        result["bathtub_width_1e12_ps"] = curve["width_1e12_ps"]
        at_slice = bathtub(params, moved["change"], moved["departure"], params["steering"]["break_ps"])
        result["log10_ber_at_slice"] = float(np.log10(max(at_slice["ber"][0], 1e-300)))
    return result


def searched_figures(byte, lane_bit, tcode, deskew, trim, searched):
    """Gap of the PRBS7 burst and of the searched patterns alone, no offset, and the patterns
    that hold the latest change and the earliest departure."""
    trip = trip_mv(byte.params, tcode)
    result = {"prbs7_gap_ps": offset_gap(byte, lane_bit, tcode, deskew, trim)["gap_ps"]}
    change, departure = searched.times(lane_bit, trip, trip, deskew, trim)
    late, early = np.nanmax(change), np.nanmin(departure)
    result["worst_gap_ps"] = float(early - late)
    result["worst_change_pattern"], result["worst_departure_pattern"] = searched.worst(change, departure)
    result["worst_change_bit"], result["worst_departure_bit"] = searched.worst_bits(change, departure)
    return result


def lane_changes(bit, trip, edges):
    """Change crossings read as the lane reads them, relative to each bit's edge.

    The lane takes the first held crossing of any bit inside (edge - UI, edge + UI / 2). When
    the comparator's delay is longer than a UI, the input in that window mixes older bits, so
    the held crossings come from the bit windows and are then searched in the lane's windows.
    """
    change, _ = bit.times(trip, trip, edges, windows="bit")
    slices = bit.crossing + np.asarray(edges, dtype=float)
    held = np.sort((slices + change)[np.isfinite(change)])
    found = np.full(change.shape, np.nan)
    for row in np.nonzero(bit.change)[0]:
        inside = held[(held > slices[row] - UI_PS) & (held < slices[row] + UI_PS / 2)]
        if inside.size == 0:
            raise ModelError(f"the lane would find no held crossing for the change of bit {bit.index[row]}")
        found[row] = inside[0] - slices[row]
    return found


def predict_lane(byte, tcode, deskew, trim=CENTRE_CODE):
    """What the transistor lane should show on the victim DQ1 at these codes: no offset, no
    jitter, times from each bit's sl_copy edge as the lane measures them.

    The errors come from each bit's own window. Where the lane's measurement would find no held
    crossing for some change, the gap and margin are NaN, as the lane then has none either.
    """
    bit = byte.bit(byte.VICTIM)
    deskew = search.deskew_list(deskew)
    edges = byte.edges(byte.VICTIM, deskew[byte.VICTIM], trim)
    trip = trip_mv(byte.params, tcode)
    slice_ps = byte.params["steering"]["break_ps"]
    own_change, own_departure = bit.times(trip, trip, edges, windows="bit")
    errors = int(np.count_nonzero(np.where(np.isnan(own_change), own_departure <= slice_ps,
                                           ~(own_change < slice_ps))))
    _, departure = bit.times(trip, trip, edges, windows="lane")
    try:
        change = lane_changes(bit, trip, edges)
        found = timing.gap(change, departure)
        found["margin_ps"] = min(slice_ps - found["latest_change_ps"],
                                 found["earliest_departure_ps"] - slice_ps)
    except ModelError:
        found = {key: math.nan for key in ("gap_ps", "latest_change_ps", "earliest_departure_ps", "margin_ps")}
    found["tg_delay_ps"] = byte.params["steering"]["tg_delay_ps"]
    found["errors_expected"] = errors
    return found


def levers(params, tcode, loss_db=8, skews_ps=None, *, boost):
    """Margin at an estimated 1e-12 with each DR14 lever alone, ranked by the margin gained.

    Each lever keeps the given trip code and boost code with deskew and trim centred at them,
    except the one that takes every other code from the model's training.
    """
    def margin_of(changed, centred=False):
        byte = timing.Byte(changed, loss_db, skews_ps, boost=boost)
        if centred:
            trained = search.centre(byte)
            found = figures(byte, trained["tcode"], trained["deskew"], trained["trim"])
        else:
            found = figures(byte, tcode)
        return found["margin_ps"], found["tcode"]

    lowpass = params["comparator"]["lowpass_ps"]
    worst = params["offset"]["worst_mv"]

    def lowpass_times(factor):
        return blocks.with_changes(params, **{"comparator.lowpass_ps": factor * lowpass})

    def units_times(factor):
        return blocks.with_changes(params, **{"offset.worst_mv": worst / math.sqrt(factor)})

    cases = [
        ("strobe low-pass x1.5", lowpass_times(1.5), False),
        ("strobe low-pass x2", lowpass_times(2), False),
        ("trip point centred", params, True),
        ("unit arrays x2", units_times(2), False),
        ("unit arrays x4", units_times(4), False),
    ]
    base, _ = margin_of(params)
    ranked = []
    for name, changed, centred in cases:
        margin, code = margin_of(changed, centred=centred)
        ranked.append({"lever": name, "margin_ps": margin, "gain_ps": margin - base, "tcode": code})
    ranked.sort(key=lambda row: -row["gain_ps"])
    return base, ranked
