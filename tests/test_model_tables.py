import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, search, tables, timing  # noqa: E402
from model.blocks import ModelError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "blocks_tt_first_cut.json"
# The case was cut before the equaliser, so its pin passes straight through at every boost code
BEFORE_EQUALISER = {"codes": [{"dc_gain": 1.0, "zeros_ghz": [], "poles_ghz": [], "gain_4ghz_db": 0.0}] * 4}
SKEW = 30.0


def load_case(path=CASE):
    return blocks.load({**json.loads(path.read_text()), "equaliser": BEFORE_EQUALISER})


@pytest.fixture(scope="module")
def byte():
    return timing.Byte(load_case(), 8, skews_ps=[0, 0, SKEW, 0, 0, 0, 0, 0], boost=0)


@pytest.fixture(scope="module")
def written(byte, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    return tables.write(byte, folder, tcode=16, trim=16)


@pytest.fixture(scope="module")
def gate_byte(byte):
    return tables.gate_pattern_byte(byte)


def test_table_sizes(written):
    for kind in tables.KINDS:
        assert len(tables.read(written[kind])) == 512
        assert len(tables.read(written[tables.TRIM_TABLES[kind]])) == 256
    gate = tables.read(written["gate"])
    assert len(gate) == tables.GATE_CYCLES * 8 and set(gate) <= {0, 1}


def test_skewed_bit_trains_later_by_its_skew(byte):
    plain, _ = search.centre_deskew(byte, 0, 16)
    skewed, _ = search.centre_deskew(byte, 2, 16)
    step = np.mean(np.diff(byte.params["strobe_path"]["deskew_rise_ps"]))
    assert skewed - plain == pytest.approx(SKEW / step, abs=2)


def test_pass_words_match_the_grid(byte, written):
    words = tables.read(written["pass"])
    grid = tables.pass_grid(tables.training_byte(byte), 2, 16)
    for parity in range(2):
        for deskew in (0, 12, 31):
            word = words[2 * 64 + parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
    assert grid.any() and not grid.all()


def test_gate_pattern_is_the_gate_trainers_burst(byte, gate_byte):
    data = gate_byte.wave.pattern.data
    assert list(data) == [0, 0, 0, 0, 1, 1, 1, 1] * 2
    assert len(data) == 4 * tables.GATE_NIBBLES
    fields = gate_byte.wave.pattern.fields
    assert fields["data"][1] - fields["data"][0] == len(data)
    assert fields["toggling_preamble"] == byte.wave.pattern.fields["toggling_preamble"]
    assert gate_byte.skews == byte.skews


def rtl_parameter(name, text=None):
    text = text or (ROOT / "rtl" / "umari_logic.sv").read_text()
    found = re.findall(rf"localparam logic \[[0-9:]+\] +{name} = ([^;]+);", text)
    assert len(found) == 1, name
    return found[0]


def test_training_bursts_are_the_rtl_ones():
    assert rtl_parameter("TRAINING_NIBBLES") == f"6'd{tables.TRAINING_NIBBLES}"
    assert rtl_parameter("GATE_NIBBLES") == f"6'd{tables.GATE_NIBBLES}"
    gate = (ROOT / "rtl" / "gate_trainer.sv").read_text()
    assert f"localparam int NIBBLES = {tables.GATE_NIBBLES};" in gate
    # high half for odd lines, low half for even lines
    odd, even = re.fullmatch(r"\{7'h([0-9a-f]+), 7'h([0-9a-f]+)\}", rtl_parameter("TRAINING_START")).groups()
    assert (int(even, 16), int(odd, 16)) == tables.TRAINING_START


def test_training_bursts_differ_on_neighbouring_lines():
    even, odd = tables.TRAINING_BITS
    assert len(even) == len(odd) == 4 * tables.TRAINING_NIBBLES
    # the even lines run two UI ahead in the same sequence
    assert list(even[:-2]) == list(odd[2:]) and list(even) != list(odd)


@pytest.mark.parametrize("parity", [0, 1])
def test_each_parity_of_the_training_burst_bounds_its_window(parity):
    # Every line's parity has a change after a run of two or more and a no-change bit that
    # departs, of both values
    for data in tables.TRAINING_BITS:
        bits = [1] * 8 + [int(bit) for bit in data] + [1]
        changes, departures = set(), set()
        for at in range(8, len(bits) - 1):
            if (at - 8) % 2 != parity:
                continue
            if bits[at] != bits[at - 1] and bits[at - 1] == bits[at - 2]:
                changes.add(bits[at])
            if bits[at] == bits[at - 1] and bits[at + 1] != bits[at]:
                departures.add(bits[at])
        assert changes == {0, 1} and departures == {0, 1}


def test_training_bytes_carry_each_parity_between_the_other(byte):
    even, odd = tables.training_byte(byte).lines
    for judged, own, other in ((even, *tables.TRAINING_BITS), (odd, *reversed(tables.TRAINING_BITS))):
        assert list(judged.wave.pattern.data) == list(own)
        pattern = judged.wave.pattern.controls
        neighbour = tables.burst_byte(byte, other).wave.pattern.controls["dq1"]
        assert np.array_equal(pattern["dq0"], neighbour) and np.array_equal(pattern["dq2"], neighbour)


def test_pass_table_takes_each_line_from_its_own_burst(byte, written):
    words = tables.read(written["pass"])
    even, odd = tables.training_byte(byte).lines
    for line, judged in ((2, even), (3, odd)):
        grid = tables.pass_grid(judged, line, 16)
        for parity in range(2):
            word = words[line * 64 + parity * 32 + 12]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, 12].astype(int))
    header = written["pass"].read_text().splitlines()
    text = ["".join(str(int(bit)) for bit in data) for data in tables.TRAINING_BITS]
    assert f"// data {text[1]}" in header and f"// data_even {text[0]}" in header


def test_host_table_is_the_lane_burst(byte, written):
    words = tables.read(written["host"])
    grid = tables.pass_grid(byte, 2, 16)
    for deskew in (0, 12, 31):
        word = words[2 * 64 + 32 + deskew]
        assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[1, deskew].astype(int))
    header = written["host"].read_text().splitlines()
    assert "// data " + "".join(str(int(bit)) for bit in byte.wave.pattern.data) in header
    assert not any(line.startswith("// data_even") for line in header)


def test_pattern_words_match_the_gate_pattern_grid(gate_byte, written):
    words = tables.read(written["pattern"])
    grid = tables.pass_grid(gate_byte, 0, 16)
    for parity in range(2):
        for deskew in (0, 16, 31):
            word = words[parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
    header = written["pattern"].read_text().splitlines()
    assert "// data 0000111100001111" in header
    assert any(line.startswith("// trim 16;") for line in header)


def test_gate_pattern_passes_where_prbs7_fails(written):
    # First cut, bit 0 at deskew 16: the odd bits of the lane's PRBS7 fail at every trip code,
    # the odd bits of the gate pattern pass at trip code 16, where the gate trainer runs
    prbs = tables.read(written["host"])
    pattern = tables.read(written["pattern"])
    assert prbs[32 + 16] == 0
    assert (pattern[32 + 16] >> 16) & 1
    # Elsewhere the pattern passes wherever PRBS7 does, but for a few cells at trip codes 0 and
    # 1, the end of the range
    assert all(prbs_word & ~pattern_word & ~0b11 == 0 for prbs_word, pattern_word in zip(prbs, pattern))
    assert sum(bin(word).count("1") for word in pattern) > sum(bin(word).count("1") for word in prbs)


def test_trim_moves_even_and_odd_windows_apart(byte, written):
    words = tables.read(written["trim"])
    centres = [((word >> 24) & 0xFF, (word >> 8) & 0xFF) for word in words[:32]]
    widths = [((word >> 16) & 0xFF, word & 0xFF) for word in words[:32]]
    assert all(even > 0 and odd > 0 for even, odd in widths[8:24])
    split = [even - odd for even, odd in centres[8:24]]
    assert split[0] != split[-1]


def test_gate_header_gives_the_fine_delays(byte, written):
    lines = [line for line in written["gate"].read_text().splitlines() if line.startswith("// gate_fine_ps ")]
    assert len(lines) == 1
    delays = [float(value) for value in lines[0].split()[2:]]
    assert delays == pytest.approx(byte.params["strobe_path"]["gate_fine_ps"], abs=1e-3)


def test_gate_windows_at_sl_and_sl_copy(byte):
    # first cut at tt: sl falls 21.9 ps and rises 21.6 ps after rx, sl_copy 222.2 and 222.5 ps
    (pre_start, pre_end), (post_start, post_end) = tables.static_spans(byte)
    pre, post = tables.gate_windows(byte)
    assert pre_start == pytest.approx(1131.5, abs=0.5)
    assert pre_end == pytest.approx(2132.05, abs=0.05)
    assert pre == pytest.approx((pre_start + 21.9 + 62.5, pre_end + 21.6 - 62.5))
    assert post == pytest.approx((post_start + 222.35 + 62.5, post_end + 222.35 - 62.5))


def test_receiver_offset_widens_the_rise_window(byte):
    # 10 mV at 0.5 ps/mV: the falling sl edge comes 5 ps early and the rising one 5 ps late
    moved = timing.Byte(byte.params, 8, receiver_offset_mv=10.0, boost=0)
    pre, post = tables.gate_windows(byte)
    pre_moved, post_moved = tables.gate_windows(moved)
    assert pre_moved == pytest.approx((pre[0] - 5.0, pre[1] + 5.0))
    assert post_moved == pytest.approx(post)


def test_gate_rise_checked_against_sl(byte):
    # Fine delays at the victim's tap that put the gate, launched on cycle 3, 1 ps either side
    # of the late edge at gate_delay's output (20 ps of byte wire before the tap) and, through
    # the fall 36 cycles later, 1 ps either side of the early edge
    pre, post = tables.gate_windows(byte)
    late = pre[1] - 1500.0 + 20.0
    early = post[0] - 1500.0 - 36 * 500.0
    fine = [late - 1.0, late + 1.0, early - 1.0, early + 1.0, late - 100.0, late + 100.0, 0.0, 0.0]
    params = blocks.with_changes(byte.params, **{"strobe_path.gate_fine_ps": fine,
                                                 "strobe_path.gate_code0_ps": fine[0]})
    table, length = tables.gate_table(timing.Byte(params, 8, boost=0))
    assert length == 36
    assert list(table[3, :6]) == [True, False, False, True, True, False]


def test_deskew_moves_only_the_fall_window(byte):
    path = byte.params["strobe_path"]
    params = blocks.with_changes(byte.params, **{
        "strobe_path.deskew_rise_ps": [delay + 100.0 for delay in path["deskew_rise_ps"]],
        "strobe_path.deskew_fall_ps": [delay + 100.0 for delay in path["deskew_fall_ps"]]})
    pre, post = tables.gate_windows(byte)
    pre_slow, post_slow = tables.gate_windows(timing.Byte(params, 8, boost=0))
    assert pre_slow == pytest.approx(pre)
    assert post_slow == pytest.approx((post[0] + 100.0, post[1] + 100.0))


def test_lane_gate_setting_passes(written):
    gate = np.array(tables.read(written["gate"])).reshape(tables.GATE_CYCLES, 8)
    # the lane bench launches the gate on cycle 3 at fine code 3
    assert gate[3, 3] == 1
    assert gate[0].sum() == 0 and gate[-1].sum() == 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pass.hex"
    path.write_text("// header\n0000ffff\nzz01\n")
    with pytest.raises(ModelError, match="pass.hex:3"):
        tables.read(path)


# Boost codes and the directed burst

def test_directed_pattern_is_the_rtl_one():
    text = (ROOT / "rtl" / "directed_checker.sv").read_text()
    found = re.findall(r"PATTERN = 32'b([01_]+);", text)
    assert len(found) == 1
    assert found[0].replace("_", "") == tables.DIRECTED_BITS
    assert list(tables.DIRECTED_PATTERN) == [int(bit) for bit in tables.DIRECTED_BITS]
    assert len(tables.DIRECTED_BITS) == 32


def test_directed_pattern_holds_pulses_of_both_values_on_both_parities():
    # The preamble holds DQ high for 16 UI before the data and the postamble after it
    bits = [1] * 16 + [int(bit) for bit in tables.DIRECTED_BITS] + [1] * 4
    runs, start = [], 0
    for at in range(1, len(bits) + 1):
        if at == len(bits) or bits[at] != bits[start]:
            runs.append((bits[start], start - 16, at - start))
            start = at
    pulses = {(value, first % 2) for (_, _, before), (value, first, length), _ in zip(runs, runs[1:], runs[2:])
              if length == 2 and before >= 7}
    assert pulses == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_every_boost_code_gets_its_folder(written):
    assert sorted(written["codes"]) == [0, 1, 2, 3]
    gates = set()
    for code, paths in written["codes"].items():
        assert paths["pass"] == paths["pass"].parent / "pass.hex" and paths["pass"].parent.name == f"boost{code}"
        assert sorted(paths) == sorted(["gate", *tables.KINDS, *tables.TRIM_TABLES.values()])
        gates.add(tuple(tables.read(paths["gate"])))
        header = paths["directed"].read_text().splitlines()
        assert f"// data {tables.DIRECTED_BITS}" in header
        assert any(line.startswith("// trim 16;") for line in header)
    assert len(gates) == 1
    assert written["pass"] == written["codes"][0]["pass"]


def test_directed_words_match_the_directed_grid(byte, written):
    words = tables.read(written["directed"])
    grid = tables.pass_grid(tables.directed_byte(byte), 2, 16)
    for parity in range(2):
        for deskew in (0, 16, 31):
            word = words[2 * 64 + parity * 32 + deskew]
            assert [(word >> tcode) & 1 for tcode in range(32)] == list(grid[parity, deskew].astype(int))
    assert grid.any() and not grid.all()


def test_directed_byte_carries_the_bits_on_the_neighbours(byte):
    directed = tables.directed_byte(byte)
    assert list(directed.wave.pattern.data) == list(tables.DIRECTED_PATTERN)
    victim = directed.wave.pattern.controls["dq1"]
    assert np.array_equal(directed.wave.pattern.controls["dq0"], victim)
    assert np.array_equal(directed.wave.pattern.controls["dq2"], victim)
    assert directed.boost == byte.boost and directed.skews == byte.skews


def test_write_needs_every_code_at_its_own_code(byte, tmp_path):
    with pytest.raises(ModelError, match="every boost code"):
        tables.write({0: byte, 1: byte.at_boost(1)}, tmp_path, 16, 16)
    with pytest.raises(ModelError, match="given for boost code 2"):
        tables.write({0: byte, 1: byte.at_boost(1), 2: byte, 3: byte.at_boost(3)}, tmp_path, 16, 16)


def test_widest_code_takes_the_largest_and_the_lower_on_a_tie():
    assert tables.widest_code({0: 4, 1: 9, 2: 2, 3: 7}) == 1
    assert tables.widest_code({3: 7, 2: 2, 1: 9, 0: 4}) == 1
    assert tables.widest_code({0: 4, 1: 9, 2: 9, 3: 7}) == 1
    assert tables.widest_code({3: 9, 2: 9}) == 2
    assert tables.widest_code({0: -3.5, 3: -1.0}) == 3
    for garbled in ({}, {0: "wide"}, {4: 3}, {0: float("nan")}, {0: True}):
        with pytest.raises(ModelError):
            tables.widest_code(garbled)


def test_boost_windows_of_equal_codes_tie_at_code_0(byte):
    directed = tables.directed_byte(byte)
    widths = tables.boost_windows({0: directed, 1: directed.at_boost(1)}, 16, 16)
    grid = [tables.pass_grid(directed, bit, 16) for bit in range(8)]
    runs = [search.longest_run(grid_bit[0, :, 16] & grid_bit[1, :, 16]) for grid_bit in grid]
    assert widths[0] == min(high - low + 1 for low, high in runs)
    assert widths == {0: widths[0], 1: widths[0]}
    assert tables.widest_code(widths) == 0


class FakeBit:
    """Changes and departures of a few timed bits at every deskew code, set by a rule."""

    def __init__(self, rule):
        self.rule = rule

    def edges_all_codes(self, trim, offset_mv):
        return np.full((1, 32), float(trim))

    def times(self, trip_a, trip_b, edges):
        return self.rule(trip_a, edges[0, 0])

    def forget(self):
        pass


class FakeSearch:
    def __init__(self, *rules):
        self.params = {"steering": {"break_ps": 10.0}, "comparator": {"trip_mv": list(range(32))}}
        self.skews = [0.0] * 8
        self.receiver_offset_mv = 0.0
        self.bits = [{0.0: FakeBit(rule)} for rule in rules]


def fixed(change_ps, departure_ps):
    """One change and one departure at every deskew code; -1 leaves a row out."""
    def rule(trip, trim):
        change = np.full((2, 32), np.nan)
        departure = np.full((2, 32), np.nan)
        change[0] = change_ps
        departure[1] = departure_ps
        return change, departure
    return rule


def test_searched_rooms_take_the_least_over_bits_and_bursts():
    # rooms 10 - 4 = 6 and 25 - 10 = 15 in one burst, 10 - 7 = 3 and 30 - 10 = 20 in the other
    found = tables.searched_rooms(FakeSearch(fixed(4.0, 25.0), fixed(7.0, 30.0)), 5, 16)
    assert found == pytest.approx(np.full(32, 3.0))
    found = tables.searched_rooms(FakeSearch(fixed(7.0, 30.0), fixed(4.0, 12.0)), 5, 16)
    assert found == pytest.approx(np.full(32, 2.0))
    with pytest.raises(ModelError, match="no burst"):
        tables.searched_rooms(FakeSearch(), 5, 16)


def peaked(tcode, trim, deskew, height):
    """Room falling 1 ps a code away from the best trip code, trim and deskew code."""
    def rule(trip, at_trim):
        codes = np.arange(32)
        room = height - abs(trip - tcode) - abs(at_trim - trim) - np.abs(codes - deskew)
        return (10.0 - room)[None, :], np.full((1, 32), np.nan)
    return rule


def test_best_codes_find_each_peak_and_the_highest_code():
    searched = {0: FakeSearch(peaked(20, 14, 12, 5.0)), 1: FakeSearch(peaked(22, 15, 9, 8.0)),
                2: FakeSearch(peaked(18, 13, 14, 8.0)), 3: FakeSearch(peaked(21, 16, 10, 2.0))}
    found = tables.best_codes(searched, {code: (19, 16) for code in searched})
    assert [(value["tcode"], value["trim"], value["deskew"]) for value in found["codes"].values()] == \
        [(20, 14, 12), (22, 15, 9), (18, 13, 14), (21, 16, 10)]
    assert found["codes"][3]["room_ps"] == pytest.approx(2.0)
    # codes 1 and 2 tie at 8 ps, so the lower one wins
    assert (found["boost"], found["tcode"], found["room_ps"]) == (1, 22, pytest.approx(8.0))
    with pytest.raises(ModelError, match="boost code 3"):
        tables.best_codes(searched, {code: (19, 16) for code in (0, 1, 2)})
