"""Change crossings, no-change departures and slices of every bit, referred to held.

    comparator on held(n) = (number of no-change bits up to n) mod 2       0 is A, 1 is B
    change = t(input crosses trip) + delay(slope) + tg_delay - edge
    departure = t(input reaches trip +- departure_mv from its held side) + leave(slope) + tg_delay - edge
    gap = earliest departure - latest change
    pass = every change < break_ps < every departure
"""

import copy

import numpy as np

from model import front_end, inertia, waveform
from model.blocks import (CENTRE_CODE, CODES, UI_PS, ModelError, at_slope, departure_delays, inertia_law,
                          slew_table, strobe_path_ps)

FIRST_DATA_BIT = 8
SPAN_PS = (-2 * UI_PS, 4 * UI_PS)


def steering_choice(bits, idle=1):
    """Comparator on held during each bit, 0 for A and 1 for B: A after the gate, a change
    keeps it, no change swaps."""
    bits = np.asarray(bits, dtype=int)
    same = np.concatenate([[bits[0] == idle], bits[1:] == bits[:-1]]) if bits.size else bits
    return (np.cumsum(same) % 2).astype(int)


class LaneBit:
    """One DQ bit's comparator inputs, sampled around each of its strobe crossings.

    Keeping every bit on its own grid of offsets from its crossing lets all 32 deskew codes
    (shifts of the slice) be tried in one pass.
    """

    def __init__(self, params, wave, skew_ps=0.0, crossings=None, first=FIRST_DATA_BIT, rows=None, *, boost):
        self.params = params
        self.boost = front_end.boost_code(boost)
        self.equaliser = front_end.entry(params, self.boost)
        stream = wave.pattern.stream
        if crossings is None:
            crossings = waveform.strobe_crossings(wave)
        if len(crossings) < len(stream):
            raise ModelError("fewer strobe crossings than bits")
        if first < 1:
            raise ModelError("the first bit needs one before it")
        # rows picks some bits of the stream, so a long burst costs only the bits of interest
        rows = np.arange(first, len(stream)) if rows is None else np.asarray(rows, dtype=int)
        if rows.ndim != 1 or rows.size == 0 or rows.min() < first or rows.max() >= len(stream):
            raise ModelError(f"rows must be stream bits from {first} to {len(stream) - 1}")
        self.index = rows
        self.value = stream[rows].astype(int)
        self.change = stream[rows] != stream[rows - 1]
        self.connected = steering_choice(stream)[rows - 1]
        self.even = rows % 2 == 0
        self.crossing = np.asarray(crossings, dtype=float)[rows]
        self.skew_ps = float(skew_ps)

        step = wave.step_ps
        self.step = step
        self.offsets = np.arange(SPAN_PS[0], SPAN_PS[1] + step / 2, step)
        instants = self.crossing[:, None] + self.offsets[None, :]
        if instants.min() < wave.time_ps[0] or instants.max() > wave.time_ps[-1]:
            raise ModelError("a bit's window runs past the simulated waveform")
        self.instants = instants
        self.wave_time = wave.time_ps
        self.wave_inputs = waveform.comparator_inputs(wave, skew_ps, self.equaliser)
        self.inputs = self._sampled(self.wave_inputs)

        # A change to 1 and a departure from a held 0 both make out rise
        comparator = params["comparator"]
        leave_rise, leave_fall = departure_delays(params)
        self.edge_leave_delay = np.where(self.value == 1, leave_fall, leave_rise)
        self.law = inertia_law(params)
        if self.law is None:
            rise, fall = comparator["delay_rise_ps"], comparator["delay_fall_ps"]
            self.departure_delay = self.edge_leave_delay
        else:
            rise, fall = self.law["delay_rise_ps"], self.law["delay_fall_ps"]
            self.departure_delay = np.where(self.value == 1, self.law["leave_fall_ps"], self.law["leave_rise_ps"])
        self.change_delay = np.where(self.value == 1, rise, fall)
        self.slew = slew_table(params)
        self._memo = {}
        self._drives = {}

    def forget(self):
        """Drop the cached drives and times, which hold a waveform per trip point."""
        self._memo.clear()
        self._drives.clear()

    def _sampled(self, waves):
        """Each row's connected comparator's waveform on the bit's own grid."""
        result = np.empty(self.instants.shape)
        for comparator in (0, 1):
            rows = self.connected == comparator
            result[rows] = np.interp(self.instants[rows], self.wave_time, waves[comparator])
        return result

    def drive(self, trip_a, trip_b):
        """What decides each row's output (mV): the overdrive past the trip point, or with an
        inertia law its response to that overdrive."""
        key = (float(trip_a), float(trip_b))
        if key not in self._drives:
            if len(self._drives) >= 256:
                self._drives.clear()
            if self.law is None:
                trip = np.where(self.connected == 0, trip_a, trip_b).astype(float)
                self._drives[key] = self.inputs - trip[:, None]
            else:
                step = self.wave_time[1] - self.wave_time[0]
                self._drives[key] = self._sampled([
                    inertia.response(self.wave_inputs[0] - trip_a, step, self.law),
                    inertia.response(self.wave_inputs[1] - trip_b, step, self.law)])
        return self._drives[key]

    def _delay_at(self, slope, kind):
        """Per-row comparator delay at the input's slope where it crossed: kind "delay" for a
        change, "leave" for a departure. Without a slew table, or with an inertia law, whose
        response already carries the slope, the fixed delays apply."""
        fixed = self.change_delay if kind == "delay" else self.departure_delay
        slope = np.asarray(slope, dtype=float)
        if self.slew is None or self.law is not None:
            return np.broadcast_to(fixed[:, None], slope.shape).copy()
        column = 1 if kind == "delay" else 2
        # out rises on a change to 1 and on a departure from a held 0
        rising = self.value == 1 if kind == "delay" else self.value == 0
        result = np.empty(slope.shape)
        for sense, rows in (("rise", rising), ("fall", ~rising)):
            table = self.slew[sense]
            result[rows] = at_slope(table[0], table[column], slope[rows])
        return result

    # Slices

    def edges(self, code=CENTRE_CODE, trim=CENTRE_CODE, receiver_offset_mv=0.0):
        """sl_copy edge of every bit, relative to its strobe crossing."""
        rising = strobe_path_ps(self.params, code, True, trim, receiver_offset_mv)
        falling = strobe_path_ps(self.params, code, False, trim, receiver_offset_mv)
        return np.where(self.even, rising, falling)

    def edges_all_codes(self, trim=CENTRE_CODE, receiver_offset_mv=0.0):
        return np.stack([self.edges(code, trim, receiver_offset_mv) for code in range(CODES)], 1)

    # Crossing search

    def _zone(self, drive, level, above):
        """Where each row's drive is beyond level, with the next entry and exit from every column."""
        zone = np.where(above[:, None], drive > level[:, None], drive < level[:, None])
        columns = drive.shape[1]
        entry = np.zeros_like(zone)
        entry[:, 1:] = zone[:, 1:] & ~zone[:, :-1]
        leave = np.zeros_like(zone)
        leave[:, 1:] = ~zone[:, 1:] & zone[:, :-1]

        def following(marks):
            marks = np.where(marks, np.arange(columns)[None, :], columns)
            return np.minimum.accumulate(marks[:, ::-1], axis=1)[:, ::-1]

        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = (level[:, None] - drive[:, :-1]) / (drive[:, 1:] - drive[:, :-1])
        entry_time = np.full((len(level), columns + 1), np.inf)
        entry_time[:, 1:columns] = np.where(entry[:, 1:], self.offsets[:-1] + fraction * self.step,
                                            np.inf)
        entry_slope = np.full((len(level), columns + 1), np.nan)
        entry_slope[:, 1:columns] = (drive[:, 1:] - drive[:, :-1]) / self.step
        # a sentinel column that means "none" for both searches
        next_entry = np.concatenate([following(entry), np.full((len(level), 1), columns)], axis=1)
        next_leave = np.concatenate([following(leave), np.full((len(level), 1), columns)], axis=1)
        return zone, next_entry, next_leave, entry_time, entry_slope

    def _first(self, found, start, clear_first=False):
        """First entry at or after start (rows, m), the input's slope there (mV/ps), and whether
        the zone already holds at start.

        With clear_first, a row that starts inside must first leave the zone; one that never
        leaves stays marked inside.
        """
        zone, next_entry, next_leave, entry_time, entry_slope = found
        columns = zone.shape[1]
        if np.min(start) < self.offsets[0] or np.max(start) > self.offsets[-1]:
            raise ModelError("a search window starts outside the bit's span")
        column = np.clip(np.ceil((start - self.offsets[0]) / self.step).astype(int), 0, columns - 1)
        rows = np.arange(zone.shape[0])[:, None]
        inside = zone[rows, column]
        if clear_first:
            cleared = next_leave[rows, column]
            column = np.where(inside & (cleared < columns), cleared, column)
            inside = inside & (cleared == columns)
        following = next_entry[rows, column]
        return entry_time[rows, following], entry_slope[rows, following], inside

    def times(self, trip_a, trip_b, edges, windows="bit"):
        """Change crossing and departure at held of every bit, relative to its own edge.

        edges is (rows,) or (rows, m). With windows="lane" the searches open where the lane's
        measurement opens them, from each sl_copy edge, and with "bit" half a UI before the
        bit's own data arrives, whatever the slice. A change is inf where the input was already
        across at the opening or never crosses in time. In "bit" windows a departure that opens
        with the input short of its level (a late change just before) counts from its first
        entry after clearing that level. Departure windows run to one UI after the edge, so the
        next bit's data edge counts when it moves the input first, and a departure that never
        comes counts there, as the lane counts it.
        """
        key = (float(trip_a), float(trip_b), np.asarray(edges, dtype=float).tobytes(),
               np.shape(edges), windows)
        if key not in self._memo:
            if len(self._memo) >= 512:
                self._memo.clear()
            self._memo[key] = self._times(trip_a, trip_b, edges, windows)
        return self._memo[key]

    def _times(self, trip_a, trip_b, edges, windows):
        if windows not in ("bit", "lane"):
            raise ModelError(f"windows must be 'bit' or 'lane', not {windows!r}")
        edges = np.asarray(edges, dtype=float)
        flat = edges.ndim == 1
        if flat:
            edges = edges[:, None]
        tg = self.params["steering"]["tg_delay_ps"]
        high = self.value == 1
        arrival = np.full_like(edges, self.skew_ps - UI_PS / 2)
        drive = self.drive(trip_a, trip_b)

        # Drive levels at which out moves toward the bit's value and away from it
        if self.law is None:
            departure_mv = self.params["comparator"]["departure_mv"]
            toward = np.zeros(high.shape)
            away = np.where(high, departure_mv, -departure_mv)
        else:
            toward = np.where(high, self.law["threshold_rise_mv"], -self.law["threshold_fall_mv"])
            away = np.where(high, -self.law["threshold_fall_mv"], self.law["threshold_rise_mv"])

        found = self._zone(drive, toward, high)
        lag = (self.change_delay + tg)[:, None]
        if windows == "lane":
            start, stop = edges - UI_PS - lag, edges + UI_PS / 2 - lag
        else:
            start, stop = arrival, arrival + 1.5 * UI_PS
        # The law's response lags the input, so at the opening it can still sit past the level
        # from before the previous bit's own change; the search then waits for it to clear.
        lagging = self.law is not None and windows == "bit"
        crossing, slope, inside = self._first(found, start, clear_first=lagging)
        crossing = np.where(inside | (crossing > stop), np.inf, crossing)
        change = crossing + self._delay_at(slope, "delay") + tg - edges

        found = self._zone(drive, away, ~high)
        lag = self.departure_delay[:, None]
        start = edges - UI_PS / 2 - lag if windows == "lane" else arrival
        stop = edges + UI_PS - lag
        entry, slope, inside = self._first(found, start, clear_first=windows == "bit")
        never = entry > stop
        entry = np.where(inside, start, entry)
        delay = np.where(inside | never, lag, self._delay_at(slope, "leave"))
        departure = np.where(never & ~inside, edges + UI_PS - lag, entry) + delay + tg - edges
        departure = np.minimum(departure, UI_PS + tg)

        change = np.where(self.change[:, None], change, np.nan)
        departure = np.where(self.change[:, None], np.nan, departure)
        if flat:
            return change[:, 0], departure[:, 0]
        return change, departure

    def inputs_at(self, instants):
        """Connected comparator's input (mV) at per-bit instants relative to the crossings."""
        column = (np.asarray(instants, dtype=float) - self.offsets[0]) / self.step
        if np.any(column < 0) or np.any(column > len(self.offsets) - 1):
            raise ModelError("instant outside the bit's window")
        low = np.floor(column).astype(int)
        high = np.minimum(low + 1, len(self.offsets) - 1)
        fraction = column - low
        rows = np.arange(len(low))
        return self.inputs[rows, low] * (1 - fraction) + self.inputs[rows, high] * fraction


# Figures from the per-bit times

def gap(change, departure, mask=None):
    """Latest change, earliest departure and the gap between them (ps)."""
    change = np.asarray(change, dtype=float)
    departure = np.asarray(departure, dtype=float)
    if mask is not None:
        change, departure = change[mask], departure[mask]
    changes = change[~np.isnan(change)]
    departures = departure[~np.isnan(departure)]
    if changes.size == 0 or departures.size == 0:
        raise ModelError("the pattern needs both changes and no-changes")
    if not np.all(np.isfinite(changes)):
        raise ModelError("a change never crosses the trip point inside its window")
    latest, earliest = float(changes.max()), float(departures.min())
    return {"latest_change_ps": latest, "earliest_departure_ps": earliest,
            "gap_ps": earliest - latest}


def passes(change, departure, slice_ps, mask=None):
    """Whether every bit (under mask) is sliced between its change and its departure.

    change and departure are (rows,) or (rows, m); the result is a bool or (m,) bools.
    """
    change = np.asarray(change, dtype=float)
    departure = np.asarray(departure, dtype=float)
    good = np.where(np.isnan(change), departure > slice_ps, change < slice_ps)
    if mask is not None:
        good = good[mask]
    return np.all(good, axis=0)


def equal_states(bit, edges):
    """Equal-high and equal-low states (mV): the connected input of each no-change bit at its
    slice referred back to the comparator input, worst over the bits."""
    steering = bit.params["steering"]
    instants = (np.asarray(edges, dtype=float) + steering["break_ps"] - steering["tg_delay_ps"]
                - bit.edge_leave_delay)
    values = bit.inputs_at(instants)
    hold = ~bit.change
    high = values[hold & (bit.value == 1)]
    low = values[hold & (bit.value == 0)]
    if high.size == 0 or low.size == 0:
        raise ModelError("the pattern needs no-change bits of both values")
    return {"equal_high_mv": float(high.min()), "equal_low_mv": float(low.max())}


class Byte:
    """Waveforms of one channel and the eight DQ bits, each the victim's pattern shifted by its
    own skew (ps, positive is later), with every pin through the equaliser at one boost code."""

    BITS = 8
    VICTIM = 1

    def __init__(self, params, loss_db=8, skews_ps=None, receiver_offset_mv=0.0, pattern=None, *, boost):
        self.params = params
        self.loss_db = loss_db
        self.boost = front_end.boost_code(boost)
        front_end.entry(params, self.boost)
        skews = [0.0] * self.BITS if skews_ps is None else list(skews_ps)
        if len(skews) != self.BITS:
            raise ModelError(f"skews must list {self.BITS} bits, not {len(skews)}")
        skews = [float(value) for value in skews]
        if not all(np.isfinite(skews)):
            raise ModelError("a skew is not finite")
        self.skews = skews
        self.receiver_offset_mv = float(receiver_offset_mv)
        if not np.isfinite(self.receiver_offset_mv):
            raise ModelError("receiver offset is not finite")
        self.wave = waveform.waves(params, loss_db, pattern)
        self.crossings = waveform.strobe_crossings(self.wave)
        self._bits = {}

    def at_boost(self, boost):
        """The same byte at another boost code; the channel's waveforms are shared, not rebuilt."""
        other = copy.copy(self)
        other.boost = front_end.boost_code(boost)
        front_end.entry(self.params, other.boost)
        other._bits = {}
        return other

    def bit(self, lane_bit):
        if not 0 <= lane_bit < self.BITS:
            raise ModelError(f"no DQ bit {lane_bit}")
        skew = self.skews[lane_bit]
        if skew not in self._bits:
            self._bits[skew] = LaneBit(self.params, self.wave, skew, self.crossings, boost=self.boost)
        return self._bits[skew]

    def edges(self, lane_bit, code, trim=CENTRE_CODE):
        return self.bit(lane_bit).edges(code, trim, self.receiver_offset_mv)

    def edges_all_codes(self, lane_bit, trim=CENTRE_CODE):
        return self.bit(lane_bit).edges_all_codes(trim, self.receiver_offset_mv)
