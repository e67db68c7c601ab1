"""Measurements of the lane run: raw file, bit comparison, time gap and energy."""

import re

import numpy as np


class MeasureError(Exception):
    pass


def check_log(text):
    if not text.strip():
        raise MeasureError("empty ngspice log")
    for pattern in (r"(?im)^\s*error", r"(?i)simulation aborted", r"(?i)timestep too small",
                    r"(?i)doanalyses:.*failed", r"(?i)run simulation\(s\) aborted",
                    r"(?i)solution failed", r"(?i)no\. of data rows : 0\b"):
        if re.search(pattern, text):
            raise MeasureError(f"ngspice log reports a failure ({pattern})")


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, with one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise MeasureError(f"{path} is empty")

    names = []
    points = None
    position = 0
    binary = None
    while position < len(data):
        end = data.index(b"\n", position) if b"\n" in data[position:] else len(data)
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError("complex raw data is not expected here")
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            while True:
                end = data.index(b"\n", position)
                entry = data[position:end].decode("latin-1").split()
                if len(entry) < 3 or not entry[0].isdigit():
                    break
                names.append(entry[1].lower())
                position = end + 1
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
    if binary is None or points is None or not names:
        raise MeasureError(f"{path} has no complete raw header")

    count = len(names)
    if binary:
        values = np.frombuffer(data[position:], dtype="<f8")
        if values.size < points * count:
            raise MeasureError(f"{path} is truncated: {values.size} of {points * count} values")
        table = values[:points * count].reshape(points, count)
    else:
        tokens = data[position:].decode("latin-1").split()
        numbers = [float(token) for index, token in enumerate(tokens)
                   if not (index % (count + 1) == 0)]
        if len(numbers) < points * count:
            raise MeasureError(f"{path} is truncated")
        table = np.array(numbers[:points * count]).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, direction=0):
    """Times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, value)


def slice_edges(time, sl_copy, gate, vdd, count, after=0.0):
    """The strobe-copy edges after the read gate rises: edge 0 must be rising.

    Gate edges before `after` (power-up) are not counted.
    """
    rises = crossings(time, gate, vdd / 2, +1)
    rises = rises[rises > after]
    if rises.size != 1:
        raise MeasureError(f"the read gate rose {rises.size} times, once expected")
    edges = crossings(time, sl_copy, vdd / 2)
    edges = edges[edges > rises[0]]
    if edges.size < count:
        raise MeasureError(f"{edges.size} strobe-copy edges after the gate, {count} expected")
    first = np.searchsorted(time, edges[0])
    if sl_copy[min(first, time.size - 1)] < vdd / 2:
        raise MeasureError("the first strobe-copy edge after the gate is not rising")
    return edges[:count]


def half_periods(time, wave, vdd, start, stop, count):
    """Mid-rail half-periods of a strobe copy between start and stop, in seconds.

    Each pulse between two crossings must reach 90 % (high) or 10 % (low) of vdd. A runt, or a
    crossing count other than count, gives None: an edge was lost or added.
    """
    if stop <= start:
        raise MeasureError("empty half-period window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the half-period window lies outside the simulated time")
    edges = crossings(time, wave, vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size != count or count < 2:
        return None
    for first, second in zip(edges[:-1], edges[1:]):
        span = (time > first) & (time < second)
        if not np.any(span):
            return None
        pulse = wave[span]
        high = np.median(pulse) > vdd / 2
        if (high and pulse.max() < 0.9 * vdd) or (not high and pulse.min() > 0.1 * vdd):
            return None
    return np.diff(edges)


def narrowest_half_period(time, wave, vdd, start, stop, count):
    """Narrowest full-swing half-period (s) after start, or 0 when an edge is lost."""
    periods = half_periods(time, wave, vdd, start, stop, count)
    return 0.0 if periods is None else float(periods.min())


def rclk_margins(time, rclk, q, vdd, start, stop):
    """Worst setup and hold of the rclk rising edges between start and stop against q (s).

    Setup is from the latest change of any q bit before a rising edge, hold to the earliest
    change after it. Changes outside the window count too, so the first and last edges are
    judged against their real neighbours.
    """
    rises = crossings(time, rclk, vdd / 2, +1)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size == 0:
        raise MeasureError("rclk has no rising edge during the data")
    changes = np.sort(np.concatenate([crossings(time, wave, vdd / 2) for wave in q]))
    after = np.searchsorted(changes, rises)
    earlier, later = after > 0, after < changes.size
    if not np.any(earlier) or not np.any(later):
        raise MeasureError("q does not change on both sides of the rclk edges")
    setup = rises[earlier] - changes[after[earlier] - 1]
    hold = changes[after[later]] - rises[later]
    return float(setup.min()), float(hold.min())


def nibble_bits(time, q, edges, nibbles, vdd):
    """Bits of nibbles 0..nibbles-1; nibble k is read at edge 4k+5, two UI after its update."""
    instants = [edges[4 * k + 5] for k in range(nibbles)]
    bits = np.zeros(4 * nibbles, dtype=int)
    for lane_bit, wave in enumerate(q):
        levels = sample(time, wave, instants)
        middle = np.abs(levels - vdd / 2) < 0.25 * vdd
        if np.any(middle):
            raise MeasureError(f"q{lane_bit} sits between the rails at a sampling instant")
        bits[lane_bit::4] = levels > vdd / 2
    return bits


def fifo_entries(time, q, rclk, vdd, after):
    """Nibbles that read_fifo writes: q at every rclk rising edge after `after`, one row an edge."""
    rises = crossings(time, rclk, vdd / 2, +1)
    rises = rises[rises > after]
    levels = np.array([sample(time, wave, rises) for wave in q])
    return rises, (levels > vdd / 2).astype(int).T


def fifo_errors(entries, sent, first=2):
    """Bits read wrong from the FIFO entries, the data starting at entry `first` as word_builder
    takes it. A bit of a nibble that was never written counts as wrong."""
    sent = np.asarray(sent, dtype=int)
    if sent.size == 0 or sent.size % 4:
        raise MeasureError(f"{sent.size} bits sent, a whole number of nibbles expected")
    nibbles = sent.size // 4
    data = np.asarray(entries, dtype=int)[first:first + nibbles]
    if data.ndim != 2 or (data.size and data.shape[1] != 4):
        raise MeasureError("FIFO entries must be rows of four bits")
    received = data.reshape(-1)
    missing = sent.size - received.size
    return (count_errors(received, sent[:received.size]) if received.size else 0) + missing


def count_errors(received, sent):
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.shape != sent.shape or sent.size == 0:
        raise MeasureError(f"compared {received.size} bits against {sent.size}")
    return int(np.count_nonzero(received != sent))


def steering_choice(bits, idle=1):
    """Comparator on the held node during each bit: 0 for A, 1 for B.

    The gate leaves A connected; a change keeps it, no change swaps.
    """
    choice = np.zeros(len(bits), dtype=int)
    previous, current = idle, 0
    for index, bit in enumerate(bits):
        if bit == previous:
            current ^= 1
        choice[index] = current
        previous = bit
    return choice


def time_gap(time, held, out_a, out_b, edges, bits, vdd, unit_interval, first=8):
    """Earliest no-change departure less latest change crossing, both referred to held.

    Every time is taken from its own bit's slice edge. A change is read where held
    crosses mid-rail; a no-change departure where the comparator connected during
    the previous bit leaves its rail by 10 % of vdd, moved by the transmission
    gate's delay measured on change edges. A departure that has not happened one
    UI after the slice is counted at that instant.
    """
    bits = np.asarray(bits, dtype=int)
    choice = steering_choice(bits)
    outputs = (out_a, out_b)
    held_cross = crossings(time, held, vdd / 2)

    change_times, tg_delays, departures = [], [], []
    for index in range(max(first, 1), len(bits)):
        slice_time = edges[index]
        window = (slice_time - unit_interval, slice_time + unit_interval / 2)
        if bits[index] != bits[index - 1]:
            near = held_cross[(held_cross > window[0]) & (held_cross < window[1])]
            if near.size == 0:
                raise MeasureError(f"no held crossing for the change of bit {index}")
            change_times.append(near[0] - slice_time)
            out = outputs[choice[index - 1]]
            out_cross = crossings(time, out, vdd / 2)
            out_near = out_cross[(out_cross > window[0] - unit_interval / 2) & (out_cross <= near[0])]
            if out_near.size:
                tg_delays.append(near[0] - out_near[-1])
        else:
            out = outputs[choice[index - 1]]
            rail = vdd if bits[index] else 0.0
            start, stop = slice_time - unit_interval / 2, slice_time + unit_interval
            span = (time >= start) & (time <= stop)
            away = np.nonzero(np.abs(out[span] - rail) > 0.1 * vdd)[0]
            departures.append((time[span][away[0]] if away.size else stop) - slice_time)
    if not change_times or not departures:
        raise MeasureError("the pattern needs both changes and no-changes")
    if not tg_delays:
        raise MeasureError("no change edge gave the transmission gate delay")
    tg_delay = float(np.median(tg_delays))
    latest_change = max(change_times)
    earliest_departure = min(departures) + tg_delay
    return {
        "gap_ps": (earliest_departure - latest_change) * 1e12,
        "latest_change_ps": latest_change * 1e12,
        "earliest_departure_ps": earliest_departure * 1e12,
        "tg_delay_ps": tg_delay * 1e12,
    }


def smallest_gap(gaps):
    """The burst whose time gap is the smallest, and that gap; every burst must have one."""
    if not gaps:
        raise MeasureError("no burst to take a gap from")
    values = {}
    for name, gap in gaps.items():
        try:
            values[name] = float(gap)
        except (TypeError, ValueError):
            raise MeasureError(f"the {name} burst has no time gap") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"the {name} burst has no time gap")
    name = min(values, key=values.get)
    return name, values[name]


def peak_to_peak(time, wave, start, stop):
    """Peak-to-peak excursion of a wave over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty ripple window")
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError("too few points in the ripple window")
    return float(np.ptp(wave[span]))


def energy_per_bit(time, current, vdd, start, stop, bits, share=1.0):
    """Energy drawn from one supply over [start, stop], times share, per bit."""
    if stop <= start or bits <= 0:
        raise MeasureError("empty energy window")
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError("too few points in the energy window")
    charge = np.trapezoid(current[span], time[span])
    return abs(charge) * vdd * share / bits
