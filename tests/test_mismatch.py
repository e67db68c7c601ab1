import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402

CELLS = """\
** sch_path: pair.sch
.subckt pair inp inn
+ out vdd vss
*.PININFO inp:I inn:I out:O vdd:B vss:B
Rload vdd out {10k*res_scale} m=1
Nin0 out inp tail vss nmos_lvt l=21n nfin=1
Nin1 out inp tail vss nmos_lvt
+ l=21n nfin=1
Nref0 vdd inn tail vss nmos_lvt l=21n nfin=2
Ntail tail vdd vss vss nmos_lvt l=21n nfin=2
Cw_out out vss {0.15f*wire_scale*cap_scale} m=1
.ends

.subckt top a b y vdd vss
x1 a b mid vdd vss pair
x2 mid b y vdd vss pair
Nkeep y a vss vss nmos_lvt l=21n nfin=1
.ends
"""


def delvtrand_values(text):
    return [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]


def without_delvtrand(line):
    return " ".join(word for word in line.split() if not word.startswith("delvtrand="))


# Seeded draw

def test_draw_repeats_for_a_seed():
    first = mismatch.draw_shifts(7, 2, 60)
    again = mismatch.draw_shifts(7, 2, 60)
    assert np.array_equal(first, again)
    assert first.shape == (2, 60)


def test_draw_differs_between_seeds_and_copies():
    first = mismatch.draw_shifts(1, 2, 60)
    second = mismatch.draw_shifts(2, 2, 60)
    assert not np.allclose(first, second)
    assert not np.allclose(first[0], first[1])


def test_copy_a_does_not_depend_on_the_copy_count():
    assert np.array_equal(mismatch.draw_shifts(3, 1, 40)[0], mismatch.draw_shifts(3, 2, 40)[0])


def test_sigma_is_ten_millivolts():
    pooled = np.concatenate([mismatch.draw_shifts(seed, 2, 500).ravel() for seed in range(200)])
    assert np.std(pooled) == pytest.approx(0.010, rel=0.02)
    assert abs(np.mean(pooled)) < 0.0003


def test_seed_list_is_fixed():
    assert mismatch.SEEDS == tuple(range(1, 33))


@pytest.mark.parametrize("seed", [-1, 1.5, "1", None, True])
def test_seed_must_be_an_integer(seed):
    with pytest.raises(MismatchError):
        mismatch.draw_shifts(seed, 1, 10)


# Drawn copy of a subcircuit

def test_every_device_gets_exactly_one_delvtrand():
    shifts = np.array([0.001, -0.002, 0.003, -0.004])
    text = mismatch.drawn_subckt(CELLS, "pair", "pair_s1", shifts)
    statements = text.replace("\n+", " ").splitlines()
    devices = [line for line in statements if line.lower().startswith("n")]
    assert len(devices) == 4
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert delvtrand_values(text) == pytest.approx(list(shifts))
    assert all("delvtrand" not in line for line in statements if not line.lower().startswith("n"))


def test_nothing_else_changes():
    text = mismatch.drawn_subckt(CELLS, "pair", "pair_s1", np.full(4, 0.005))
    start, stop = mismatch.subckt_span(CELLS, "pair")
    original = CELLS.splitlines()[start:stop + 1]
    drawn = text.splitlines()
    assert len(drawn) == len(original)
    assert drawn[0] == ".subckt pair_s1 inp inn"
    assert drawn[-1] == ".ends pair_s1"
    for before, after in zip(original[1:-1], drawn[1:-1]):
        assert without_delvtrand(after) == " ".join(before.split())


def test_ports_follow_the_subckt_line():
    assert mismatch.subckt_ports(CELLS, "pair") == ["inp", "inn", "out", "vdd", "vss"]
    assert mismatch.subckt_ports(CELLS, "top") == ["a", "b", "y", "vdd", "vss"]


def test_connection_is_by_port_name():
    nodes = {"out": "o", "vss": "0", "inn": "n", "vdd": "vdd", "inp": "p", "spare": "s"}
    assert mismatch.connect(["inp", "inn", "out", "vdd", "vss"], nodes, "pair") == "p n o vdd 0"
    with pytest.raises(MismatchError, match="vtrip"):
        mismatch.connect(["inp", "vtrip"], nodes, "pair")


def test_children_are_drawn_per_instance():
    count = mismatch.device_count(CELLS, "top")
    assert count == 9
    shifts = np.arange(1, count + 1) * 1e-3
    text = mismatch.drawn_subckt(CELLS, "top", "top_s1", shifts)
    assert "x1 a b mid vdd vss top_s1_x1" in text
    assert "x2 mid b y vdd vss top_s1_x2" in text
    assert ".subckt top_s1_x1 inp inn" in text and ".subckt top_s1_x2 inp inn" in text
    assert sorted(delvtrand_values(text)) == pytest.approx(list(shifts))


def test_drawn_text_repeats():
    assert mismatch.drawn_cells(CELLS, "top", [5], 2) == mismatch.drawn_cells(CELLS, "top", [5], 2)


def test_drawn_cells_name_every_sample():
    names, text = mismatch.drawn_cells(CELLS, "pair", [4, 9], 2)
    assert names == ["pair_seed4_a", "pair_seed4_b", "pair_seed9_a", "pair_seed9_b"]
    assert text.count(".subckt ") == 4
    assert len(set(delvtrand_values(text))) == 16


# Worst of unequal values

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([2.5, -0.5], 2.5),
    ([-0.5, -2.5], -2.5),
])
def test_worst_keeps_the_sign(values, expected):
    assert mismatch.worst(values) == expected
    assert mismatch.worst(values[::-1]) == expected
    assert mismatch.summary(values)["worst_abs"] == abs(expected)


def test_summary_figures():
    result = mismatch.summary([1.0, -1.0, 3.0, -3.0])
    assert result["mean"] == 0.0
    assert result["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert result["samples"] == 4


# Missing and garbled input

def test_missing_subckt_fails():
    with pytest.raises(MismatchError, match="no subcircuit comparator"):
        mismatch.subckt_ports(CELLS, "comparator")
    with pytest.raises(MismatchError, match="no .ends"):
        mismatch.subckt_span(".subckt pair a b\nN1 a b 0 0 nmos_lvt\n", "pair")


def test_benches_fail_before_simulating_without_their_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(MismatchError, match="no subcircuit comparator"):
        mismatch.draw_comparator_offsets(CELLS, header, tmp_path / "comparator", [1])
    with pytest.raises(MismatchError, match="no subcircuit strobe_receiver"):
        mismatch.draw_receiver_offsets(CELLS, header, tmp_path / "receiver", [1])
    with_vtrip = (".subckt comparator pin strobe gate vtrip out vdd vss\n"
                  "N1 out pin vss vss nmos_lvt\n.ends\n")
    with pytest.raises(MismatchError, match="no subcircuit trip_bias"):
        mismatch.draw_comparator_offsets(with_vtrip, header, tmp_path / "comparator", [1])


def test_wrong_shift_count_fails():
    with pytest.raises(MismatchError, match="4 devices"):
        mismatch.drawn_subckt(CELLS, "pair", "pair_s1", np.zeros(3))
    with pytest.raises(MismatchError, match="not finite"):
        mismatch.drawn_subckt(CELLS, "pair", "pair_s1", [0.0, np.nan, 0.0, 0.0])


@pytest.mark.parametrize("device", ["N1 a b 0 0 nmos_lvt nfin=1 m=2",
                                    "N1 a b 0 0 nmos_lvt nfin=1 delvtrand=0.01"])
def test_devices_that_cannot_take_one_draw_fail(device):
    text = f".subckt cell a b\n{device}\n.ends\n"
    with pytest.raises(MismatchError):
        mismatch.drawn_subckt(text, "cell", "cell_s1", [0.0])


@pytest.mark.parametrize("values", [[1.0, np.nan], [], [np.inf]])
def test_worst_rejects_garbled_values(values):
    with pytest.raises(MismatchError):
        mismatch.worst(values)


def test_log_without_the_end_marker_fails():
    with pytest.raises(MismatchError, match="did not finish"):
        mismatch.check_log("Circuit: comparator trip points\nNo. of Data Rows : 400\n", "trips")
    with pytest.raises(MismatchError, match="empty"):
        mismatch.check_log("", "trips")
    with pytest.raises(MismatchError, match="Timestep too small"):
        mismatch.check_log(f"doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n"
                           f"{mismatch.DONE}\n", "trips")
    mismatch.check_log(f"Note: Dynamic gmin stepping completed\n{mismatch.DONE}\n", "trips")


def test_table_with_a_nan_fails(tmp_path):
    path = tmp_path / "trips.dat"
    path.write_text(" time v(out0)\n 0 0.1\n 1e-12 nan\n 2e-12 0.2\n")
    with pytest.raises(MismatchError, match="not finite"):
        mismatch.read_table(path, ["v(out0)"])


def test_table_without_the_measured_column_fails(tmp_path):
    path = tmp_path / "trips.dat"
    path.write_text(" time v(out0)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.2\n")
    with pytest.raises(MismatchError, match="columns"):
        mismatch.read_table(path, ["v(out0)", "v(out1)"])
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_table(tmp_path / "none.dat", ["v(out0)"])


def test_operating_point_keeps_circuit_nodes(tmp_path):
    path = tmp_path / "search_op.raw"
    path.write_text("Title: x\nPlotname: Operating Point\nNo. Variables: 4\nNo. Points: 1\n"
                    "Variables:\n\t0\tv(vdd)\tvoltage\n\t1\tv(x0.amp)\tvoltage\n"
                    "\t2\tv(n.x0.nin0#di)\tvoltage\n\t3\ti(vdd)\tcurrent\n"
                    "Values:\n 0\t0.7\n\t0.61\n\t0.3\n\t-1e-5\n")
    assert mismatch.read_operating_point(path) == {"vdd": 0.7, "x0.amp": 0.61}
    path.write_text(path.read_text().replace("\t-1e-5\n", ""))
    with pytest.raises(MismatchError, match="3 values for 4"):
        mismatch.read_operating_point(path)


# Trip point from the ramps

def comparator_waves(trip, delay, points, vdd=0.7):
    time = np.linspace(0, points[-1][0], 4001)
    pin = np.interp(time - delay, *zip(*points))
    out = vdd / (1 + np.exp(-(pin - mismatch.STROBE_LEVEL - trip) / 0.5e-3))
    return time, out


def test_ramp_average_removes_the_delay():
    points = mismatch.ramp_points(0.58, 0.70, 50e6, 50e-12)
    time, out = comparator_waves(-0.0398, 120e-12, points)
    trips = mismatch.ramp_trip_points(time, {"v(out0)": out}, ["v(out0)"], [points], 0.7)
    assert trips[0] == pytest.approx(-0.0398, abs=2e-5)


def test_trip_outside_the_ramp_fails():
    points = mismatch.ramp_points(0.58, 0.62, 50e6, 50e-12)
    time, out = comparator_waves(0.0, 120e-12, points)
    with pytest.raises(MismatchError, match="up ramp"):
        mismatch.ramp_trip_points(time, {"v(out0)": out}, ["v(out0)"], [points], 0.7)


def test_sweep_crossings_both_ways(tmp_path):
    limit = mismatch.SWEEP_HALF_RANGE
    shift = np.linspace(-limit, limit, 481)
    sl = 0.7 / (1 + np.exp(-(shift - 0.004) / 0.4e-3))
    slb = 0.7 - 0.7 / (1 + np.exp(-(shift + 0.002) / 0.4e-3))
    rows = "".join(f" {x:.6e} {a:.6e} {b:.6e}\n" for x, a, b in zip(shift, sl, slb))
    (tmp_path / "up.dat").write_text(" v(v-sweep) v(sl0) v(slb0)\n" + rows)
    back = "".join(f" {x:.6e} {a:.6e} {b:.6e}\n"
                   for x, a, b in zip(shift[::-1], sl[::-1], slb[::-1]))
    (tmp_path / "down.dat").write_text(" v(v-sweep) v(sl0) v(slb0)\n" + back)
    for name, direction in (("up.dat", +1), ("down.dat", -1)):
        found = mismatch.sweep_crossings(tmp_path / name, 0.7, direction)
        assert found == pytest.approx((0.004, -0.002), abs=2e-5)


# Comparator behind its own equaliser

FRONT = """\
.subckt equaliser rx boost0 boost1 drive_a drive_b vdd vss
Cc rx tap {60f*cap_scale}
Nz0 tap boost0 vss vss nmos_lvt l=21n nfin=2
Nz1 tap boost1 vss vss nmos_lvt l=21n nfin=2
Na drive_a tap vss vss nmos_lvt l=21n nfin=4
Nb drive_b tap vss vss nmos_lvt l=21n nfin=4
.ends
.subckt comparator pin strobe gate vtrip out boost vdd vss
Rlp strobe filtered {10k*res_scale}
Clp filtered boost {6.5f*cap_scale}
Nin out pin tail vss nmos_lvt l=21n nfin=2
Nref vdd filtered tail vss nmos_lvt l=21n nfin=2
Ntail tail vtrip vss vss nmos_lvt l=21n nfin=2
.ends
"""
COMPARATOR_PORTS = ["pin", "strobe", "gate", "vtrip", "out", "boost", "vdd", "vss"]
FRONT_PORTS = ["rx", "boost0", "boost1", "drive_a", "drive_b", "vdd", "vss"]


def test_stage_draw_keeps_the_first_cells_shifts():
    comparator, front = mismatch.draw_stage_shifts(11, 2, [3, 5])
    assert np.array_equal(comparator, mismatch.draw_shifts(11, 2, 3))
    assert front.shape == (2, 5)
    assert not np.allclose(front[:, :3], comparator)
    with pytest.raises(MismatchError):
        mismatch.draw_stage_shifts(11, 2, [])
    with pytest.raises(MismatchError):
        mismatch.draw_stage_shifts(11, 2, [3, 0])


def test_chain_draws_every_equaliser_device_and_keeps_the_comparators():
    samples, text = mismatch.drawn_chains(FRONT, ["comparator", "equaliser"], [4, 9], 2)
    assert samples[0] == ("comparator_seed4_a", "equaliser_seed4_a")
    assert samples[-1] == ("comparator_seed9_b", "equaliser_seed9_b")
    assert text.count(".subckt equaliser_seed") == 4 and text.count(".subckt comparator_seed") == 4
    statements = text.splitlines()
    devices = [line for line in statements if line.startswith("N")]
    assert len(devices) == 4 * (3 + 4)
    assert all(line.count("delvtrand=") == 1 for line in devices)
    assert all("delvtrand" not in line for line in statements if line.startswith("R"))
    alone, old = mismatch.drawn_cells(FRONT, "comparator", [4, 9], 2)
    assert alone == [sample[0] for sample in samples]
    kept = [line for line in statements if line.startswith(("Nin ", "Nref ", "Ntail "))]
    assert kept == [line for line in old.splitlines() if line.startswith("N")]


def comparator_deck(samples, front_ports):
    ramps = [mismatch.ramp_points(0.6, 0.7, 100e6, 100e-12)] * len(samples)
    deck, outputs = mismatch._comparator_deck("coarse0", "header.spice", "cells.spice", "drawn.spice",
                                              COMPARATOR_PORTS, None, samples, ramps, 10e-12,
                                              {"x0.tail": 0.1, "xeq0.tap": 0.2, "rx0": 0.6, "vdd": 0.7},
                                              front_ports)
    return deck.splitlines(), outputs


def test_drawn_deck_gives_each_comparator_its_equaliser():
    samples, _ = mismatch.drawn_chains(FRONT, ["comparator", "equaliser"], [4], 2)
    lines, outputs = comparator_deck(samples, FRONT_PORTS)
    assert outputs == ["v(out0)", "v(out1)"]
    assert "xeq0 pin0 vdd vdd drive0 drive_b0 vdd 0 equaliser_seed4_a" in lines
    assert "xeq1 pin1 vdd vdd drive1 drive_b1 vdd 0 equaliser_seed4_b" in lines
    assert "x1 pin1 strobe gate vtrip out1 drive1 vdd 0 comparator_seed4_b" in lines
    assert any(line.startswith("vpin1 pin1 0 pwl(") for line in lines)
    assert "cdrive_b1 drive_b1 0 {6.5f*cap_scale}" in lines
    assert ".nodeset v(xeq1.tap)=0.2" in lines and ".nodeset v(x1.tail)=0.1" in lines


def test_comparators_alone_keep_the_old_deck():
    lines, _ = comparator_deck([("comparator",), ("comparator_seed4_a",)], None)
    assert not any(line.startswith(("xeq", "cdrive")) for line in lines)
    assert any(line.startswith("vpin1 pin1 0 pwl(") for line in lines)
    assert "x1 pin1 strobe gate vtrip out1 0 vdd 0 comparator_seed4_a" in lines


def test_draw_without_the_equaliser_fails_before_simulating(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    comparator_only = FRONT[FRONT.index(".subckt comparator"):]
    comparator_only = comparator_only.replace(" vtrip out", " bias out")
    with pytest.raises(MismatchError, match="no subcircuit equaliser"):
        mismatch.draw_comparator_offsets(comparator_only, header, tmp_path / "comparator", [1])
    with pytest.raises(MismatchError, match="boost1"):
        mismatch.connect(FRONT_PORTS, {"rx": "pin0", "drive_a": "drive0", "drive_b": "drive_b0", "boost0": "vdd",
                                        "vdd": "vdd", "vss": "0"},
                         "equaliser")


def test_drawn_file_holds_the_equaliser_copies(tmp_path):
    _, drawn, samples = mismatch._netlist_files(FRONT, tmp_path, ("comparator", "equaliser"), [4], 2)
    text = drawn.read_text()
    assert drawn.name == "drawn_comparator.spice" and len(samples) == 2
    for _, equaliser in samples:
        start, stop = mismatch.subckt_span(text, equaliser)
        body = text.splitlines()[start:stop + 1]
        assert sum("delvtrand=" in line for line in body) == mismatch.device_count(FRONT, "equaliser") == 4


def test_a_deck_stopped_on_its_time_step_runs_once_more_at_half_the_step(monkeypatch, tmp_path):
    steps, decks = [], []

    def fake_deck(*args):
        steps.append(args[8])
        return f"deck at {args[8]:g}", ["v(out0)"]

    def fake_run(folder, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise MismatchError("coarse0 stderr: ngspice reports 'doAnalyses: TRAN:  Timestep too small; time = 2.6e-09'")
        return 1.5

    monkeypatch.setattr(mismatch, "_comparator_deck", fake_deck)
    monkeypatch.setattr(mismatch, "run_ngspice", fake_run)
    monkeypatch.setattr(mismatch, "read_table", lambda path, names: (np.array([0.0, 1e-12]), None))
    with pytest.raises(MismatchError, match="ended"):
        mismatch._comparator_run(tmp_path, "h", "n", "d", [], None, "coarse0", [("comparator",)], [0.0], 0.1,
                                 1e8, 10e-12, 0.7)
    assert steps == [10e-12, 5e-12] and len(decks) == 2


def test_a_deck_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(mismatch, "_comparator_deck", lambda *args: ("deck", ["v(out0)"]))

    def fake_run(folder, name, deck):
        runs.append(deck)
        raise MismatchError("coarse0: ngspice exited with 1")

    monkeypatch.setattr(mismatch, "run_ngspice", fake_run)
    with pytest.raises(MismatchError, match="exited with 1"):
        mismatch._comparator_run(tmp_path, "h", "n", "d", [], None, "coarse0", [("comparator",)], [0.0], 0.1,
                                 1e8, 10e-12, 0.7)
    assert len(runs) == 1
