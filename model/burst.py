"""Read bursts of the bench DRAM and the PWL controls of its open-drain drivers.

    b[n] = b[n-7] xor b[n-6]                                 PRBS7 data
    burst = 8 UI static preamble, 8 UI toggling, data, 4 UI toggling, static postamble
    control(t) ramps linearly over 25 ps from each UI boundary at which it changes
"""

import dataclasses

import numpy as np

UI = 125e-12
# Every control edge is a linear 0-100 % ramp of 25 ps that starts on the UI boundary, the same
# for strobes and data, so the strobes leave the DRAM edge-aligned with the data.
EDGE = 25e-12

# PRBS7 is x^7 + x^6 + 1 (b[n] = b[n-7] xor b[n-6]), started from all ones. Its first bits
# are 0000001 0000011.
PRBS7_START = 0x7F
DATA_BITS = 128

# Seeds of the other seven DQ bits; the first two are the victim's coupled neighbours.
NEIGHBOUR_SEEDS = (701, 702, 703, 704, 705, 706, 707)

STATIC_PREAMBLE = 8
TOGGLING_PREAMBLE = 8
TOGGLING_POSTAMBLE = 4
MIN_STATIC_POSTAMBLE = 4


def prbs7(count, state=PRBS7_START):
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number, not {count!r}")
    if int(state) != state or not 0 < state < 128:
        raise ValueError(f"PRBS7 state must be 1 to 127, not {state!r}")
    state = int(state)
    bits = np.zeros(int(count), dtype=np.int8)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def neighbour_data(seed, count=DATA_BITS):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.int8)


def _bits(data):
    array = np.asarray(data)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("data must be a non-empty sequence of bits")
    if array.dtype.kind not in "biu" or not np.all((array == 0) | (array == 1)):
        raise ValueError("data bits must be 0 or 1")
    if array.size % 4:
        raise ValueError(f"data must be a multiple of 4 bits, not {array.size}")
    return array.astype(np.int8)


def _count(value, name, minimum=0):
    if isinstance(value, bool) or int(value) != value or value < minimum:
        raise ValueError(f"{name} must be a whole number of UI, at least {minimum}")
    return int(value)


@dataclasses.dataclass(frozen=True)
class Burst:
    """Pin levels per UI (1 high) and where each field of the burst sits."""

    dq: np.ndarray
    strobe_t: np.ndarray
    strobe_c: np.ndarray
    driven: np.ndarray
    fields: dict

    def __len__(self):
        return len(self.dq)

    def ctl(self, pin):
        """Driver control per UI: 1 pulls the pin low."""
        levels = getattr(self, pin)
        return (self.driven & (levels == 0)).astype(np.int8)


def read_burst(data, idle_before=4, static_postamble=MIN_STATIC_POSTAMBLE, idle_after=4):
    bits = _bits(data)
    idle_before = _count(idle_before, "idle_before")
    static_postamble = _count(static_postamble, "static_postamble", MIN_STATIC_POSTAMBLE)
    idle_after = _count(idle_after, "idle_after")

    sizes = [
        ("idle_before", idle_before),
        ("static_preamble", STATIC_PREAMBLE),
        ("toggling_preamble", TOGGLING_PREAMBLE),
        ("data", len(bits)),
        ("toggling_postamble", TOGGLING_POSTAMBLE),
        ("static_postamble", static_postamble),
        ("idle_after", idle_after),
    ]
    fields = {}
    start = 0
    for name, size in sizes:
        fields[name] = (start, start + size)
        start += size
    total = start

    dq = np.ones(total, dtype=np.int8)
    strobe_t = np.ones(total, dtype=np.int8)
    driven = np.zeros(total, dtype=bool)
    first, last = fields["static_preamble"][0], fields["static_postamble"][1]
    driven[first:last] = True

    dq[slice(*fields["data"])] = bits
    strobe_t[slice(*fields["static_preamble"])] = 0
    strobe_t[slice(*fields["static_postamble"])] = 0
    toggle_start = fields["toggling_preamble"][0]
    toggle_stop = fields["toggling_postamble"][1]
    strobe_t[toggle_start:toggle_stop] = (np.arange(toggle_stop - toggle_start) + 1) % 2
    strobe_c = np.where(driven, 1 - strobe_t, 1).astype(np.int8)
    return Burst(dq, strobe_t, strobe_c, driven, fields)


def pwl_points(ctl, ui=UI, edge=EDGE, start=0.0):
    """Corner points (time, value) of a control that changes only on UI boundaries."""
    levels = np.asarray(ctl, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("control must be a non-empty sequence of numbers")
    if np.any(levels < 0) or np.any(levels > 1):
        raise ValueError("control values must lie within 0 and 1")
    if not 0 < edge < ui:
        raise ValueError("edge must be positive and shorter than a UI")
    if start < 0:
        raise ValueError("start time must not be negative")

    points = [(start, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * ui
            points.append((boundary, levels[index - 1]))
            points.append((boundary + edge, levels[index]))
    points.append((start + len(levels) * ui, levels[-1]))
    return points


def pwl_source(name, node, ctl, ui=UI, edge=EDGE, start=0.0, per_line=6):
    """SPICE voltage source from node to ground with the control as PWL, times in seconds."""
    if not name or not name[0].lower() == "v" or not node:
        raise ValueError("source name must start with V and the node must be named")
    pairs = [f"{t:.9g} {v:g}" for t, v in pwl_points(ctl, ui, edge, start)]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    text = f"{name} {node} 0 pwl({rows[0]}"
    for row in rows[1:]:
        text += f"\n+ {row}"
    return text + ")\n"
