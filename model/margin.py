"""Time gap after offset, sampling margin at an estimated 1e-12, bathtub and the DR14 levers."""

import math

import numpy as np
from scipy.special import erfc

from model import blocks, search, timing
from model.blocks import CENTRE_CODE, UI_PS, ModelError, trip_mv

Q_1E12 = 7.034
JITTER_RMS_PS = 1.0
RESIDUAL_SKEW_PS = 5.0
BATHTUB_STEP_PS = 0.5


def offset_signs(worst_mv):
    return [(a * worst_mv, b * worst_mv) for a in (1, -1) for b in (1, -1)]


def offset_gap(byte, lane_bit, tcode, deskew, trim=CENTRE_CODE, offset_mv=0.0, signs=None):
    """Gap with both comparators' trip points moved by +-offset_mv, worst of the four signs.

    A combination in which some change never crosses gives a closed gap (-inf).
    """
    bit = byte.bit(lane_bit)
    edges = byte.edges(lane_bit, deskew, trim)
    trip = trip_mv(byte.params, tcode)
    worst = None
    for offset_a, offset_b in offset_signs(offset_mv) if signs is None else signs:
        change, departure = bit.times(trip + offset_a, trip + offset_b, edges)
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


def margin_1e12(params, gap_ps):
    """Half the gap less jitter at 1e-12 (1 ps rms), residual skew and the trim residual."""
    return (gap_ps / 2 - Q_1E12 * JITTER_RMS_PS - RESIDUAL_SKEW_PS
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


def figures(byte, tcode, deskew=None, trim=None, offset_mv=None):
    """Gap, gap after offset, margin and bathtub of every DQ bit; the byte's worst bit leads.

    Deskew and trim default to the model's centring at this trip code.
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
        plain = offset_gap(byte, lane_bit, tcode, deskew[lane_bit], trim, 0.0)
        moved = offset_gap(byte, lane_bit, tcode, deskew[lane_bit], trim, offset_mv)
        rows.append((lane_bit, plain, moved))
    lane_bit, plain, moved = min(rows, key=lambda row: (row[2]["gap_ps"], row[1]["gap_ps"]))
    gap_offset = moved["gap_ps"]
    result = {
        "lane_bit": lane_bit, "tcode": tcode, "trim": trim, "deskew": deskew,
        "offset_mv": offset_mv,
        "gap_ps": plain["gap_ps"],
        "latest_change_ps": plain["latest_change_ps"],
        "earliest_departure_ps": plain["earliest_departure_ps"],
        "gap_offset_ps": gap_offset,
        "offset_signs_mv": (moved["offset_a_mv"], moved["offset_b_mv"]),
        "margin_ps": margin_1e12(params, gap_offset),
        "ps_per_mv": (plain["gap_ps"] - gap_offset) / offset_mv if offset_mv else math.nan,
    }
    if math.isfinite(gap_offset):
        curve = bathtub(params, moved["change"], moved["departure"])
        result["bathtub"] = curve
        result["bathtub_width_1e12_ps"] = curve["width_1e12_ps"]
        at_slice = bathtub(params, moved["change"], moved["departure"], params["steering"]["break_ps"])
        result["log10_ber_at_slice"] = float(np.log10(max(at_slice["ber"][0], 1e-300)))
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


def levers(params, tcode, loss_db=8, skews_ps=None):
    """Margin at an estimated 1e-12 with each DR14 lever alone, ranked by the margin gained.

    Each lever keeps the given trip code with deskew and trim centred at it, except the one
    that takes every code from the model's training.
    """
    def margin_of(changed, centred=False):
        byte = timing.Byte(changed, loss_db, skews_ps)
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
