"""Per-bit pass tables for the logic bench, written as $readmemh files.

    pass(bit, parity, deskew, tcode) = every change < break_ps < every departure

Every file holds one hexadecimal word a line, with `//` comment lines above the data that
give the corner, the channel, the boost code and the codes held fixed. A pass means that every even (or odd)
data bit of the burst is sliced between its latest change and its earliest departure, with no
offset and no jitter. Each table is judged on exactly the burst that its reads carry, in the
lane burst's framing, with the coupled neighbours carrying what the DRAM sends on them then: the
other parity's bits in the trip, trim and deskew steps, and the same bits in the gate pattern
and the directed burst. The host's reads are the lane's own burst.

pass.hex, 512 words of 32 bits, at the centred trim, on the trip, trim and deskew steps' PRBS7
    bursts (TRAINING_BITS, even lines first):
    address bit*64 + parity*32 + deskew (parity 0 even, 1 odd); bit t of the word is the pass
    at trip code t.
pattern.hex, the same on the gate trainer's burst (GATE_BITS, 0000 1111 repeated). It has no
    lone bit, so it passes at codes where PRBS7 does not.
directed.hex, the same on the boost step's directed burst (DIRECTED_BITS).
host.hex, the same on the lane's own burst, which the host's reads carry.
    Each of these four has a `// data` line with the odd lines' bits, and a `// data_even`
    line with the even lines' where they differ.
trim.hex, 256 words of 32 bits, at the centred trip code, on the burst of pass.hex:
    address bit*32 + trim; the word is {even centre, even width, odd centre, odd width}, a
    byte each, the centre in half deskew codes and the width in codes of the widest run of
    passing deskew codes (width 0 is an empty window, its centre 0).
pattern_trim.hex, directed_trim.hex, host_trim.hex, the same on the bursts of pattern.hex,
    directed.hex and host.hex.
gate.hex, 128 words of 1 bit, at deskew code 16, on the gate trainer's burst:
    address cycle*8 + fine; 1 when the read gate, launched on clk cycle `cycle` (gate_in rises
    cycle * 500 ps after the burst's time zero) with fine code `fine`, rises at gate_delay's
    output while the static preamble holds sl low, and falls at the victim's tap inside the
    static postamble at sl_copy, each with half a UI to spare. A gate that rises after the
    first rising edge of sl blanks one strobe cycle too many, so its data lands late. The
    header line `gate_fine_ps` gives gate_in to the gate at the victim's tap at each fine code.

The logic drives one boost code at a time, so every code gets its own folder boost0 to boost3
with all of its tables. gate.hex is the same in each, the equaliser being on DQ alone.
"""

from pathlib import Path

import numpy as np

from model import burst, front_end, search, timing, waveform
from model.blocks import (CENTRE_CODE, CODES, FINE_CODES, UI_PS, ModelError, gate_delay_ps, receiver_ps,
                          trip_mv)

CLK_PS = 500.0
GATE_CYCLES = 16
GATE_SPARE_PS = UI_PS / 2

# Training bursts as rtl/umari_logic.sv asks for them and the DRAM's read-training mode sends
# them. The trip, trim and deskew steps read PRBS7 restarted at every burst from the line's start
# state, even lines first, which puts the even lines two UI ahead of the odd ones in the same
# sequence. The gate step reads 0000 1111 on every line.
TRAINING_NIBBLES = 8
TRAINING_START = (0x74, 0x7D)
GATE_NIBBLES = 4
TRAINING_BITS = tuple(burst.prbs7(4 * TRAINING_NIBBLES, start) for start in TRAINING_START)
GATE_BITS = np.tile(np.array([0, 0, 0, 0, 1, 1, 1, 1], dtype=np.int8), GATE_NIBBLES // 2)

# The directed burst of the boost step, data bit 0 first, as rtl/directed_checker.sv holds it:
# two-UI pulses of 0 after the preamble's ones and after 7 ones, and of 1 after 8 and 7 zeros,
# starting on even, odd, even and odd bits. A pulse's first bit is a late change and its second
# an early departure, so the burst closes both sides of the window.
DIRECTED_BITS = "00111111100100000000110000000110"
DIRECTED_PATTERN = np.array([int(bit) for bit in DIRECTED_BITS], dtype=np.int8)

# Table names by burst, each with its trim table
KINDS = ("pass", "pattern", "directed", "host")
TRIM_TABLES = {"pass": "trim", "pattern": "pattern_trim", "directed": "directed_trim", "host": "host_trim"}


def pass_grid(byte, lane_bit, trim):
    """(2, 32, 32) flags: parity, deskew code, trip code."""
    bit = byte.bit(lane_bit)
    edges = byte.edges_all_codes(lane_bit, trim)
    break_ps = byte.params["steering"]["break_ps"]
    grid = np.zeros((2, CODES, CODES), dtype=bool)
    for tcode in range(CODES):
        trip = trip_mv(byte.params, tcode)
        change, departure = bit.times(trip, trip, edges)
        grid[0, :, tcode] = timing.passes(change, departure, break_ps, bit.even)
        grid[1, :, tcode] = timing.passes(change, departure, break_ps, ~bit.even)
    return grid


def burst_byte(byte, data, neighbours=None):
    """The same byte and channel on a burst of these data bits, its coupled neighbours carrying
    the given bits or else the same ones."""
    data = np.asarray(data, dtype=np.int8)
    neighbours = data if neighbours is None else np.asarray(neighbours, dtype=np.int8)
    pattern = waveform.lane_pattern(data, neighbours={"dq0": neighbours, "dq2": neighbours})
    return timing.Byte(byte.params, byte.loss_db, skews_ps=byte.skews,
                       receiver_offset_mv=byte.receiver_offset_mv, pattern=pattern, boost=byte.boost)


class LineBytes:
    """A byte whose even and odd lines carry different bursts, each line read from its own."""

    BITS = timing.Byte.BITS
    VICTIM = timing.Byte.VICTIM

    def __init__(self, even, odd):
        self.lines = (even, odd)
        self.params = odd.params
        self.boost = odd.boost

    def bit(self, lane_bit):
        return self.lines[lane_bit % 2].bit(lane_bit)

    def edges(self, lane_bit, code, trim=CENTRE_CODE):
        return self.lines[lane_bit % 2].edges(lane_bit, code, trim)

    def edges_all_codes(self, lane_bit, trim=CENTRE_CODE):
        return self.lines[lane_bit % 2].edges_all_codes(lane_bit, trim)

    def at_boost(self, boost):
        return LineBytes(*(line.at_boost(boost) for line in self.lines))


def training_byte(byte):
    """The byte on the trip, trim and deskew steps' bursts, each line between neighbours of the
    other parity."""
    even, odd = TRAINING_BITS
    return LineBytes(burst_byte(byte, even, odd), burst_byte(byte, odd, even))


def gate_pattern_byte(byte):
    """The byte on the gate trainer's burst."""
    return burst_byte(byte, GATE_BITS)


def directed_byte(byte):
    """The byte on the boost step's directed burst."""
    return burst_byte(byte, DIRECTED_PATTERN)


def kind_bytes(byte):
    """The byte on the burst of every table, by table name; host is the byte itself."""
    return {"pass": training_byte(byte), "pattern": gate_pattern_byte(byte), "directed": directed_byte(byte),
            "host": byte}


def pass_words(byte, trim):
    weights = 1 << np.arange(CODES, dtype=np.uint64)
    words = []
    for lane_bit in range(byte.BITS):
        grid = pass_grid(byte, lane_bit, trim)
        for parity in range(2):
            for deskew in range(CODES):
                words.append(int((grid[parity, deskew].astype(np.uint64) * weights).sum()))
    return words


def trim_windows(byte, lane_bit, tcode):
    """(32, 2, 2): per trim code, even and odd (centre in half codes, width in codes)."""
    bit = byte.bit(lane_bit)
    trip = trip_mv(byte.params, tcode)
    break_ps = byte.params["steering"]["break_ps"]
    result = np.zeros((CODES, 2, 2), dtype=int)
    for trim in range(CODES):
        change, departure = bit.times(trip, trip, byte.edges_all_codes(lane_bit, trim))
        for parity, mask in enumerate((bit.even, ~bit.even)):
            run = search.window(timing.passes(change, departure, break_ps, mask))
            if run is not None:
                result[trim, parity] = (run[0] + run[1], run[1] - run[0] + 1)
    return result


def static_spans(byte):
    """Static preamble and postamble at rx (ps): where the strobe pair holds still."""
    wave = byte.wave
    difference = wave.strobe_t_rx - wave.strobe_c_rx
    level = 0.5 * difference.min()
    below = np.flatnonzero(difference < level)
    if below.size == 0:
        raise ModelError("no static preamble at rx")
    crossings = byte.crossings
    pattern = wave.pattern
    last = crossings[pattern.crossing_count - 1]
    # The lane's burst ends driven, so the postamble's end is its place at the DRAM moved by
    # the delay that crossing 0 shows
    delay = crossings[0] - pattern.first_toggle * UI_PS
    end = pattern.fields["static_postamble"][1] * UI_PS + delay
    if end <= last:
        raise ModelError("no static postamble after the last strobe crossing")
    return (wave.time_ps[below[0]], crossings[0]), (last, end)


def gate_output_ps(params, fine):
    """gate_in to the gate at gate_delay's output.

    The fine delays are measured at the victim's tap, so the byte wire from the middle of the
    byte to that tap comes off again. The gate route has no delay of its own in the block
    parameters, so the strobe route's over the same length stands in for it.
    """
    return gate_delay_ps(params, fine) - params["strobe_path"]["byte_wire_ps"]


def gate_windows(byte, deskew=CENTRE_CODE):
    """Where the gate may rise at gate_delay's output and fall at the victim's tap (ps), with
    the spare taken off both ends."""
    params = byte.params
    offset = byte.receiver_offset_mv
    (pre_start, pre_end), (post_start, post_end) = static_spans(byte)

    # Static preamble at sl: strobe_t falls into it, and the first toggling edge rises
    pre = (pre_start + receiver_ps(params, False, receiver_offset_mv=offset) + GATE_SPARE_PS,
           pre_end + receiver_ps(params, True, receiver_offset_mv=offset) - GATE_SPARE_PS)
    to_copy = np.mean([byte.edges(timing.Byte.VICTIM, deskew)[:2]])
    post = (post_start + to_copy + GATE_SPARE_PS, post_end + to_copy - GATE_SPARE_PS)
    return pre, post


def gate_table(byte, deskew=CENTRE_CODE, clk_phase_ps=0.0):
    """(cycles, 8) flags and the gate length in clk cycles."""
    params = byte.params
    pattern = byte.wave.pattern
    pre, post = gate_windows(byte, deskew)
    length = pattern.crossing_count // 4 + 1
    table = np.zeros((GATE_CYCLES, FINE_CODES), dtype=bool)
    for cycle in range(GATE_CYCLES):
        for fine in range(FINE_CODES):
            launch = cycle * CLK_PS + clk_phase_ps
            rise = launch + gate_output_ps(params, fine)
            fall = launch + gate_delay_ps(params, fine) + length * CLK_PS
            table[cycle, fine] = pre[0] <= rise <= pre[1] and post[0] <= fall <= post[1]
    return table, length


def _header(byte, lines):
    params = byte.params
    return [f"// Umari model, corner {params['corner']}, {byte.loss_db} dB channel, boost {byte.boost}",
            f"// skews_ps {' '.join(f'{skew:g}' for skew in byte.skews)}, "
            f"receiver offset {byte.receiver_offset_mv:g} mV", *[f"// {line}" for line in lines]]


def write(byte, folder, tcode, trim, clk_phase_ps=0.0):
    """Write every boost code's tables into folder/boost0 to boost3.

    byte is one byte, whose other codes come from byte.at_boost, or a dict of the byte at every
    code. Returns the paths of one code's tables by name, that of byte's own code or code 0 for
    a dict, with every code's under "codes".
    """
    if isinstance(byte, dict):
        by_code = {front_end.boost_code(code): found for code, found in byte.items()}
        shown = 0
    else:
        by_code = {code: byte.at_boost(code) for code in range(front_end.BOOST_CODES)}
        shown = byte.boost
    if sorted(by_code) != list(range(front_end.BOOST_CODES)):
        raise ModelError(f"tables need a byte at every boost code 0 to {front_end.BOOST_CODES - 1}")
    for code, found in by_code.items():
        if found.boost != code:
            raise ModelError(f"the byte given for boost code {code} is at code {found.boost}")
    codes = {code: write_code(found, Path(folder) / f"boost{code}", tcode, trim, clk_phase_ps)
             for code, found in by_code.items()}
    return {**codes[shown], "codes": codes}


def _bits_text(byte):
    return "".join(str(int(bit)) for bit in byte.wave.pattern.data)


def _data_lines(judged):
    """Header lines of a burst's bits, with the even lines' apart where they differ."""
    even, odd = judged.lines if isinstance(judged, LineBytes) else (judged, judged)
    lines = [f"data {_bits_text(odd)}"]
    if _bits_text(even) != _bits_text(odd):
        lines.append(f"data_even {_bits_text(even)}")
    return lines


def write_code(byte, folder, tcode, trim, clk_phase_ps=0.0):
    """Write every table of one boost code into folder; returns their paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    layout = f"trim {trim}; address bit*64 + parity*32 + deskew, bit t = trip code t"
    trim_layout = [f"trip code {tcode}; address bit*32 + trim", "{even centre x2, even width, odd centre x2, odd width}"]

    for kind, judged in kind_bytes(byte).items():
        data = _data_lines(judged)
        written[kind] = folder / f"{kind}.hex"
        words = pass_words(judged, trim)
        written[kind].write_text("\n".join(_header(byte, data + [layout]) + [f"{word:08x}" for word in words]) + "\n")

        words = []
        for lane_bit in range(judged.BITS):
            windows = trim_windows(judged, lane_bit, tcode)
            for trim_code in range(CODES):
                (even_centre, even_width), (odd_centre, odd_width) = windows[trim_code]
                words.append((even_centre << 24) | (even_width << 16) | (odd_centre << 8) | odd_width)
        name = TRIM_TABLES[kind]
        written[name] = folder / f"{name}.hex"
        written[name].write_text("\n".join(_header(byte, data + trim_layout) + [f"{word:08x}" for word in words]) + "\n")

    gate_byte = gate_pattern_byte(byte)
    table, length = gate_table(gate_byte, clk_phase_ps=clk_phase_ps)
    fine = " ".join(f"{gate_delay_ps(byte.params, code):.3f}" for code in range(FINE_CODES))
    text = _header(byte, [f"data {_bits_text(gate_byte)}",
                          f"deskew 16; gate length {length} clk cycles; clk phase {clk_phase_ps:g} ps",
                          f"gate_fine_ps {fine}", "address cycle*8 + fine"])
    written["gate"] = folder / "gate.hex"
    written["gate"].write_text("\n".join(text + [f"{int(flag):x}" for flag in table.ravel()]) + "\n")
    return written


# What the logic should find

def boost_windows(bytes_by_code, tcode, trim):
    """Per boost code, the narrowest bit's deskew window in codes at this trip code and trim, both
    parities together, as the boost step measures it: {code: width}, 0 where some bit has none."""
    found = {}
    for code, byte in sorted(bytes_by_code.items()):
        trip = trip_mv(byte.params, tcode)
        break_ps = byte.params["steering"]["break_ps"]
        narrowest = CODES
        for lane_bit in range(byte.BITS):
            change, departure = byte.bit(lane_bit).times(trip, trip, byte.edges_all_codes(lane_bit, trim))
            run = search.longest_run(timing.passes(change, departure, break_ps))
            narrowest = 0 if run is None else min(narrowest, run[1] - run[0] + 1)
        found[code] = narrowest
    return found


def widest_code(values):
    """Boost code with the largest value, the lower code on a tie, from {code: value}."""
    if not values:
        raise ModelError("no boost code to choose from")
    for code, value in values.items():
        front_end.boost_code(code)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or np.isnan(value):
            raise ModelError(f"the value at boost code {code} must be a number, not {value!r}")
    return min(values, key=lambda code: (-values[code], code))


# Codes either side of the starting trip code and trim that the search of the best codes tries
BEST_REACH = 8


def _best_code(values, codes=None):
    """Code of the largest value, the nearer to 16 on a tie; codes names the values' codes."""
    values = np.asarray(values, dtype=float)
    codes = np.arange(len(values)) if codes is None else np.asarray(codes)
    best = codes[np.flatnonzero(values == values.max())]
    return int(best[np.argmin(np.abs(best - CENTRE_CODE))])


def _near(code):
    return range(max(code - BEST_REACH, 0), min(code + BEST_REACH, CODES - 1) + 1)


def searched_rooms(searched, tcode, trim, lane_bit=timing.Byte.VICTIM):
    """(32,) least room (ps) at each deskew code over every timed bit of a pattern search, with
    no offset: slice less change, or departure less slice."""
    params = searched.params
    trip = trip_mv(params, tcode)
    break_ps = params["steering"]["break_ps"]
    skew = searched.skews[lane_bit]
    if not searched.bits:
        raise ModelError("the pattern search holds no burst")
    least = np.full(CODES, np.inf)
    for bits in searched.bits:
        bit = bits[skew]
        change, departure = bit.times(trip, trip, bit.edges_all_codes(trim, searched.receiver_offset_mv))
        bit.forget()
        room = np.where(np.isnan(change), departure - break_ps, break_ps - change)
        if room.ndim != 2 or room.shape[1] != CODES:
            raise ModelError(f"a searched burst gave times of shape {room.shape}, not (bits, {CODES})")
        least = np.minimum(least, room.min(axis=0))
    return least


def best_codes(searched_by_code, starts):
    """The model's best codes on the searched worst patterns, with no offset.

    searched_by_code maps boost codes to patterns.search of the byte at that code, and starts
    maps them to the (trip code, trim) to begin at. At each boost code the trim with the most
    room at the starting trip code is taken, within BEST_REACH of the starting trim, then the
    trip code with the most room at that trim, within BEST_REACH of the starting one, then the
    deskew code. The boost code with the most room wins, the lower on a tie.
    """
    found = {}
    for code, searched in sorted(searched_by_code.items()):
        if code not in starts:
            raise ModelError(f"no codes to start from at boost code {code}")
        start_tcode, start_trim = starts[code]
        trims = _near(start_trim)
        trim = _best_code([searched_rooms(searched, start_tcode, trim).max() for trim in trims], trims)
        tcodes = _near(start_tcode)
        tcode = _best_code([searched_rooms(searched, tcode, trim).max() for tcode in tcodes], tcodes)
        rooms = searched_rooms(searched, tcode, trim)
        deskew = _best_code(rooms)
        found[code] = {"tcode": tcode, "trim": trim, "deskew": deskew, "room_ps": float(rooms[deskew])}
    boost = widest_code({code: value["room_ps"] for code, value in found.items()})
    return {"boost": boost, **found[boost], "codes": found}


def read(path):
    """Words of a table written here, comments skipped; fails on anything else."""
    words = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        try:
            words.append(int(line, 16))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a hexadecimal word: {line!r}") from None
    return words
