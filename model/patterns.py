"""Worst read patterns: lone bits and two-UI pulses after runs, packed into PRBS7 bursts.

    candidate = run x (1 - value), width x value, 1 x (1 - value)     width 1 or 2
    settling = last t with |pin - final| > 1 % of the step, less the step's 50 % point
    room = min(break_ps - change, departure - break_ps) over a candidate's bits
"""

import dataclasses
import itertools

import numpy as np

from model import burst, timing, waveform
from model.blocks import CODES, UI_PS, ModelError, trip_mv

# A run has settled once the pin stays within 1 % of its swing, 2.3 mV at rx at ss and so under
# one trip step
SETTLED_SHARE = 0.01
STEP_RUN_UI = 64

# 216 data bits is the longest burst whose waveform the frequency grid's period holds together
# with the open-drain solver's settling time
BURST_BITS = 216
DIRECTED_BITS = burst.DATA_BITS
LEAD_BITS = 8
FILLER_BITS = range(3, 19)
GUARD_BITS = (1, 2)
END_BITS = 4

WIDTHS = (1, 2)
NEIGHBOUR_MODES = ("static", "same", "opposite")
COUPLED = ("dq0", "dq2")
PREAMBLE_BITS = burst.TOGGLING_PREAMBLE


@dataclasses.dataclass(frozen=True)
class Candidate:
    """A lone bit (width 1) or a two-UI pulse of value after run bits of the other value.

    parity is that of the pulse's first bit (0 even, 1 odd).
    """

    value: int
    width: int
    run: int
    parity: int
    neighbours: str

    @property
    def comparator(self):
        """Comparator on held during the pulse's first bit, 0 for A and 1 for B.

        A change keeps the comparator and a no-change swaps it, so from the all-ones preamble
        on, the comparator follows from a bit's parity and the value before it.
        """
        return (self.parity + self.value) % 2

    @property
    def bits(self):
        """Run, pulse and the bit after it."""
        other = 1 - self.value
        return [other] * self.run + [self.value] * self.width + [other]

    @property
    def name(self):
        kind = "lone" if self.width == 1 else "pulse"
        pulse = str(self.value) * self.width
        return (f"{kind} {pulse} after {self.run}x{1 - self.value} {('even', 'odd')[self.parity]} "
                f"{'AB'[self.comparator]} {self.neighbours}")

    @property
    def code(self):
        """Decimal digits: width, value, run (two), parity, comparator, neighbour mode."""
        mode = NEIGHBOUR_MODES.index(self.neighbours)
        return int(f"{self.width}{self.value}{self.run:02d}{self.parity}{self.comparator}{mode}")


def candidates(longest_run):
    return [Candidate(value, width, run, parity, mode)
            for value, width, run, parity, mode in itertools.product(
                (0, 1), WIDTHS, range(1, longest_run + 1), (0, 1), NEIGHBOUR_MODES)]


def settling_ui(make_wave):
    """Whole UI from a step's 50 % point at rx until the pin stays within SETTLED_SHARE of its
    swing, the longer of a falling and a rising step of the victim alone."""
    data = np.repeat(np.array([1, 0, 1], dtype=np.int8), STEP_RUN_UI)
    pattern = waveform.lane_pattern(data, neighbours={})
    wave = make_wave(pattern)
    time, pin = wave.time_ps, wave.dq_rx
    start = pattern.fields["data"][0]
    longest = 0.0
    for step in (1, 2):
        begin, end = (start + step * STEP_RUN_UI) * UI_PS, (start + (step + 1) * STEP_RUN_UI) * UI_PS
        inside = (time >= begin) & (time < end)
        span_time, span = time[inside], pin[inside]
        before, final = span[0], span[-1]
        swing = abs(final - before)
        if not swing > 0:
            raise ModelError("the victim's step does not reach rx")
        crossed = np.flatnonzero(np.abs(span - before) >= swing / 2)
        away = np.flatnonzero(np.abs(span - final) > SETTLED_SHARE * swing)
        longest = max(longest, (span_time[away[-1]] - span_time[crossed[0]]) / UI_PS)
    return int(np.ceil(longest))


# Packing

class Filler:
    """PRBS7 bits taken in turn, across candidates and bursts."""

    def __init__(self):
        self.bits = burst.prbs7(127)
        self.place = 0

    def peek(self, count):
        return [int(self.bits[(self.place + index) % 127]) for index in range(count)]

    def take(self, count):
        found = self.peek(count)
        self.place += count
        return found


@dataclasses.dataclass
class Burst:
    """Victim data, the coupled neighbours' data, and each candidate's first pulse bit."""

    data: np.ndarray
    neighbours: dict
    placed: list

    @property
    def pattern(self):
        return waveform.lane_pattern(self.data, neighbours=self.neighbours)

    def rows(self):
        """Stream rows worth timing and the candidate (index into placed) each belongs to: the
        run's last bit when it is a no-change, the pulse and the bit after it.

        The run's first bits are left out, because their history is the filler's, and a slow
        change there would be named after the wrong candidate.
        """
        rows, owners = [], []
        for number, (candidate, at) in enumerate(self.placed):
            first = at - 1 if candidate.run > 1 else at
            picked = range(first, at + candidate.width + 1)
            rows += [PREAMBLE_BITS + index for index in picked]
            owners += [number] * len(picked)
        return np.array(rows), np.array(owners)


class Packer:
    """Places candidates one after another, with PRBS7 between them, into bursts of a given
    length. The filler's length and a guard of one or two bits set each pulse's parity."""

    def __init__(self, length=BURST_BITS, lead=LEAD_BITS):
        self.length = length
        self.lead = lead
        self.filler = Filler()
        self.bursts = []
        self.data = None

    def open(self):
        self.data = self.filler.take(self.lead)
        self.spans = []
        self.placed = []

    def add(self, candidate):
        """Place the candidate; False when it fits no empty burst either."""
        for fresh in (False, True):
            if fresh or self.data is None:
                if self.data is not None:
                    self.close()
                self.open()
            if self.place(candidate):
                return True
        return False

    def place(self, candidate):
        """Place the candidate in the open burst; False when it no longer fits."""
        for filler_bits, guard_bits in itertools.product(FILLER_BITS, GUARD_BITS):
            tail = self.filler.peek(filler_bits) + [candidate.value] * guard_bits + candidate.bits
            # the end bits and up to 3 more, to a multiple of 4, must still fit
            if len(self.data) + len(tail) + END_BITS + 3 > self.length:
                return False
            at = len(self.data) + filler_bits + guard_bits + candidate.run
            if (PREAMBLE_BITS + at) % 2 != candidate.parity:
                continue
            self.filler.take(filler_bits)
            span = (len(self.data) + filler_bits, len(self.data) + len(tail))
            self.data = self.data + tail
            self.spans.append((span, candidate.neighbours))
            self.placed.append((candidate, at))
            return True
        return False

    def close(self, full=False):
        """Finish the open burst with PRBS7, to a multiple of 4 bits or with full to its length."""
        if self.data is None:
            return
        count = len(self.data) + END_BITS
        count = self.length if full else count + -count % 4
        self.data = self.data + self.filler.take(count - len(self.data))
        data = np.array(self.data, dtype=np.int8)
        self.bursts.append(Burst(data, neighbour_bits(data, self.spans), self.placed))
        self.data = None


def neighbour_bits(data, spans):
    """The coupled neighbours' random data, with each span set to its mode: held at the bit
    before it, the victim's own bits, or their complement."""
    found = {}
    for pin, seed in zip(COUPLED, burst.NEIGHBOUR_SEEDS):
        bits = burst.neighbour_data(seed, len(data))
        for (start, stop), mode in spans:
            if mode == "static":
                bits[start:stop] = bits[start - 1] if start else 1
            elif mode == "same":
                bits[start:stop] = data[start:stop]
            elif mode == "opposite":
                bits[start:stop] = 1 - data[start:stop]
            else:
                raise ModelError(f"no neighbour mode {mode!r}")
        found[pin] = bits
    return found


def pack(candidates, length=BURST_BITS, lead=LEAD_BITS):
    packer = Packer(length, lead)
    for candidate in candidates:
        if not packer.add(candidate):
            raise ModelError(f"{candidate.name} fits no burst of {length} bits")
    packer.close()
    return packer.bursts


# The search

class Search:
    """Every candidate out to the channel's settling time, timed in as few bursts as fit them.

    make_wave turns a waveform.Pattern into waveform.Waves; the bench's channel is
    waveform.waves at the given loss. The pins pass through the equaliser at the boost code.
    """

    def __init__(self, params, make_wave, skews_ps=None, receiver_offset_mv=0.0, longest_run=None, *, boost):
        self.params = params
        self.boost = boost
        self.receiver_offset_mv = float(receiver_offset_mv)
        self.skews = [0.0] * timing.Byte.BITS if skews_ps is None else [float(skew) for skew in skews_ps]
        self.settling_ui = settling_ui(make_wave)
        self.longest_run = self.settling_ui if longest_run is None else int(longest_run)
        self.candidates = candidates(self.longest_run)
        self.bursts = pack(self.candidates)
        self.bits, self.owners, self.positions = [], [], []
        for found in self.bursts:
            wave = make_wave(found.pattern)
            crossings = waveform.strobe_crossings(wave)
            rows, owner = found.rows()
            self.bits.append({skew: timing.LaneBit(params, wave, skew, crossings, rows=rows, boost=boost)
                              for skew in set(self.skews)})
            for row, index in zip(rows, owner):
                candidate, at = found.placed[index]
                self.owners.append(candidate)
                self.positions.append(int(row - PREAMBLE_BITS - at))
        self._memo = {}

    def times(self, lane_bit, trip_a, trip_b, deskew, trim):
        """Change and departure of every timed bit, in the order of owners."""
        skew = self.skews[lane_bit]
        key = (skew, float(trip_a), float(trip_b), int(deskew), int(trim))
        if key not in self._memo:
            changes, departures = [], []
            for bits in self.bits:
                bit = bits[skew]
                change, departure = bit.times(trip_a, trip_b, bit.edges(deskew, trim, self.receiver_offset_mv))
                changes.append(change)
                departures.append(departure)
                # every burst keeps a waveform per trip point otherwise
                bit.forget()
            self._memo[key] = np.concatenate(changes), np.concatenate(departures)
        return self._memo[key]

    def tcode_passes(self, deskew, trim):
        """(32,) flags: every timed bit on every DQ bit sliced between change and departure."""
        break_ps = self.params["steering"]["break_ps"]
        flags = np.ones(CODES, dtype=bool)
        order = list(range(len(self.bits)))
        seen = set()
        for lane_bit in range(len(self.skews)):
            if (self.skews[lane_bit], deskew[lane_bit]) in seen:
                continue
            seen.add((self.skews[lane_bit], deskew[lane_bit]))
            bits_by_burst = [bits[self.skews[lane_bit]] for bits in self.bits]
            for tcode in np.flatnonzero(flags):
                trip = trip_mv(self.params, tcode)
                # the burst that failed last is tried first, so a failing code costs a burst or two
                for place, number in enumerate(order):
                    bit = bits_by_burst[number]
                    edges = bit.edges(deskew[lane_bit], trim, self.receiver_offset_mv)
                    change, departure = bit.times(trip, trip, edges)
                    bit.forget()
                    if not timing.passes(change, departure, break_ps):
                        flags[tcode] = False
                        order.insert(0, order.pop(place))
                        break
        return flags

    def rooms(self, lane_bit, tcode, deskew, trim):
        """Each candidate's room at the slice with no offset (ps): the least of slice less
        change and departure less slice over its timed bits."""
        trip = trip_mv(self.params, tcode)
        break_ps = self.params["steering"]["break_ps"]
        change, departure = self.times(lane_bit, trip, trip, deskew, trim)
        room = np.where(np.isnan(change), departure - break_ps, break_ps - change)
        found = {}
        for candidate, value in zip(self.owners, room):
            found[candidate] = min(found.get(candidate, np.inf), float(value))
        return found

    def worst(self, change, departure):
        """Candidates of the latest change and of the earliest departure."""
        return self.owners[self._latest(change)], self.owners[self._earliest(departure)]

    def worst_bits(self, change, departure):
        """Names of the latest change's and the earliest departure's bits: the candidate and
        the bit's place from the pulse's first bit."""
        return tuple(f"{self.owners[row].name}, bit {self.positions[row]:+d}"
                     for row in (self._latest(change), self._earliest(departure)))

    @staticmethod
    def _latest(change):
        return int(np.argmax(np.where(np.isnan(change), -np.inf, change)))

    @staticmethod
    def _earliest(departure):
        return int(np.argmin(np.where(np.isnan(departure), np.inf, departure)))


def search(byte):
    """The search on a byte's own channel, skews, receiver offset and boost code."""
    return Search(byte.params, lambda pattern: waveform.waves(byte.params, byte.loss_db, pattern),
                  byte.skews, byte.receiver_offset_mv, boost=byte.boost)


# Directed burst for the transistor lane

DIRECTED_TOLERANCE_PS = 1.0


def directed(searched, tcode, deskew, trim, lane_bit=timing.Byte.VICTIM, length=DIRECTED_BITS):
    """A burst of the worst lone bits and two-UI pulses of either value on both parities, at
    these codes, with PRBS7 between them and the coupled neighbours at their worst.

    Of each kind the shortest run within DIRECTED_TOLERANCE_PS of the worst room is taken, so
    that more of them fit. They go in worst first, and those that no longer fit are left out;
    placed lists the ones in the burst.
    """
    rooms = searched.rooms(lane_bit, tcode, deskew, trim)
    chosen = []
    for value, width, parity in itertools.product((0, 1), WIDTHS, (0, 1)):
        kind = [candidate for candidate in rooms
                if (candidate.value, candidate.width, candidate.parity) == (value, width, parity)]
        least = min(rooms[candidate] for candidate in kind)
        near = [candidate for candidate in kind
                if rooms[candidate] <= least + DIRECTED_TOLERANCE_PS]
        chosen.append(min(near, key=lambda candidate: (candidate.run, rooms[candidate])))
    chosen.sort(key=lambda candidate: (rooms[candidate], candidate.code))

    packer = Packer(length)
    packer.open()
    for candidate in chosen:
        packer.place(candidate)
    packer.close(full=True)
    return packer.bursts[0]


def directed_verdicts(byte, found, tcode, deskew, trim, offsets_mv=(0.0, 0.0)):
    """The model's reading of every data bit of a directed burst on the byte's channel, on the
    victim: its value, whether it changes, change and departure from its own edge (ps) and
    whether the slice reads it right."""
    params = byte.params
    directed_byte = timing.Byte(params, byte.loss_db, byte.skews, byte.receiver_offset_mv, found.pattern,
                                boost=byte.boost)
    bit = directed_byte.bit(directed_byte.VICTIM)
    trip = trip_mv(params, tcode)
    change, departure = bit.times(trip + offsets_mv[0], trip + offsets_mv[1],
                                  directed_byte.edges(directed_byte.VICTIM, deskew, trim))
    break_ps = params["steering"]["break_ps"]
    right = np.where(bit.change, change < break_ps, departure > break_ps)
    return {"value": bit.value, "change": bit.change, "even": bit.even, "comparator": bit.connected,
            "change_ps": change, "departure_ps": departure, "right": right}
