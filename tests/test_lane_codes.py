import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lane import (code_bits, lane_patterns, read_directed, run_transients, trip_initial_conditions,  # noqa: E402
                  write_deck)
from lane_measure import MeasureError  # noqa: E402


def test_code_bits_binary():
    bits = code_bits({"tcode": 17, "deskew": 6, "trim": 31, "gate_cycle": 3, "gate_fine": 4})
    assert [bits[f"tcode{bit}"] for bit in range(5)] == [1, 0, 0, 0, 1]
    assert [bits[f"code{bit}"] for bit in range(5)] == [0, 1, 1, 0, 0]
    assert [bits[f"fine{bit}"] for bit in range(3)] == [0, 0, 1]
    assert all(bits[f"trim{bit}"] for bit in range(5))


@pytest.mark.parametrize("codes", [
    {"tcode": 32, "deskew": 0, "trim": 0, "gate_cycle": 3, "gate_fine": 0},
    {"tcode": 0, "deskew": -1, "trim": 0, "gate_cycle": 3, "gate_fine": 0},
    {"tcode": 0, "deskew": 0, "trim": 0, "gate_cycle": 3, "gate_fine": 8},
    {"tcode": 0, "deskew": 0, "trim": 2.5, "gate_cycle": 3, "gate_fine": 0},
    {"tcode": 0, "deskew": 0, "trim": 0, "gate_cycle": 16, "gate_fine": 0},
    {"tcode": 0, "deskew": 0, "trim": 0, "gate_cycle": -1, "gate_fine": 0},
    {"tcode": True, "deskew": 0, "trim": 0, "gate_cycle": 3, "gate_fine": 0},
])
def test_code_bits_out_of_range(codes):
    with pytest.raises(ValueError):
        code_bits(codes)


def test_code_bits_missing_key():
    with pytest.raises(KeyError):
        code_bits({"tcode": 1, "deskew": 1, "trim": 1, "gate_fine": 1})


def test_trip_conditions_cover_route_and_inner_nodes():
    nodes = {"vtrip": 0.3876, "vdd": 0.7, "tcode4": 0.7, "xtrip.pbias": 0.3266, "xtrip.vtrip": 0.3876}
    lines = trip_initial_conditions(nodes)
    assert ".ic v(xlane.wv_mid)=0.3876" in lines
    assert ".ic v(xlane.wv9)=0.3876" in lines
    assert ".ic v(xlane.xstrobe.xtrip.pbias)=0.3266" in lines
    assert not any("tcode4" in line or ".vdd" in line for line in lines)


# Boost code

def test_boost_bits_and_default():
    codes = {"tcode": 17, "deskew": 6, "trim": 31, "gate_cycle": 3, "gate_fine": 4}
    assert (code_bits(codes)["boost0"], code_bits(codes)["boost1"]) == (1, 1)
    bits = code_bits({**codes, "boost": 2})
    assert (bits["boost0"], bits["boost1"]) == (0, 1)
    for value in (4, -1, 1.5):
        with pytest.raises(ValueError):
            code_bits({**codes, "boost": value})


# Directed burst

def directed_text(victim, neighbours=None):
    neighbours = neighbours or {"dq0": "01" * 64, "dq2": "0011" * 32}
    return json.dumps({"generator": "test", "dq1": victim, **neighbours, "placed": [], "model_right": "1" * 128})


def test_directed_burst_is_read_bit_by_bit(tmp_path):
    victim = "1" * 13 + "0" + "1" * 114
    path = tmp_path / "directed_burst.json"
    path.write_text(directed_text(victim))
    data, coupled = read_directed(path)
    assert data.tolist() == [int(bit) for bit in victim]
    assert sorted(coupled) == ["dq0", "dq2"]
    assert coupled["dq0"][:4].tolist() == [0, 1, 0, 1]
    assert coupled["dq2"][:4].tolist() == [0, 0, 1, 1]


@pytest.mark.parametrize("text", [
    "", "{", "[]", directed_text("1" * 127), directed_text("1" * 127 + "2"),
    directed_text("1" * 128, {"dq0": "0" * 128}), directed_text("1" * 128, {"dq0": "0" * 128, "dq2": 5}),
])
def test_garbled_directed_burst_fails(tmp_path, text):
    path = tmp_path / "directed_burst.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_directed(path)
    with pytest.raises(MeasureError):
        read_directed(tmp_path / "missing.json")


def test_directed_patterns_drive_the_victim_and_its_coupled_neighbours():
    prbs7, sent = lane_patterns()
    data = np.tile([1, 1, 1, 0], 32).astype(np.int8)
    coupled = {"dq0": np.zeros(128, dtype=np.int8), "dq2": np.ones(128, dtype=np.int8)}
    directed, sent_directed = lane_patterns(data, coupled)
    assert np.array_equal(sent_directed, data)
    assert not np.array_equal(directed["dq1"], prbs7["dq1"])
    for pin in ("st", "sc", "dq3", "dq7"):
        assert np.array_equal(directed[pin], prbs7[pin])
    # 1 pulls the pin low, so a neighbour sending 0s is pulled low all through its data
    assert directed["dq0"].sum() > prbs7["dq0"].sum() > directed["dq2"].sum() == 0


# Deck plumbing

def ports(text):
    joined = text.replace("\n+", " ")
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1].lower()] = words[2:]
    return found, joined


def test_lane_decks_connect_every_port():
    decks = {name: (ROOT / "spice" / name).read_text() for name in ("bit.spice", "load_bit.spice", "lane.spice")}
    found, _ = ports("\n".join(decks.values()))
    found["equaliser"] = ["rx", "boost0", "boost1", "drive_a", "drive_b", "vdd", "vss"]
    _, lane = ports(decks["lane.spice"])
    for line in lane.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xdq"):
            assert len(words) - 2 == len(found[words[-1].lower()]), words[0]
    for deck in ("bit.spice", "load_bit.spice"):
        _, text = ports(decks[deck])
        lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line.strip()}
        assert lines["xeq"][1:6] == ["rx", "boost0", "boost1", "drive_a", "drive_b"]
        assert lines["xeq"][-1] == "equaliser"
        # the comparators take the pin itself, and each its equaliser drive on its boost port
        assert lines["xa"][1] == lines["xb"][1] == "rx"
        assert lines["xa"][6] == "drive_a" and lines["xb"][6] == "drive_b"
    assert found["bit"][found["bit"].index("vdd") + 1] == "vdd_eq"


def test_lane_deck_drives_boost_and_the_equaliser_supply(tmp_path):
    patterns, _ = lane_patterns()
    codes = {"tcode": 16, "deskew": 16, "trim": 16, "gate_cycle": 3, "gate_fine": 3, "boost": 1}
    write_deck(tmp_path, "header.spice", "cells.spice", patterns, 0.7, 20e-9, (), codes, {"vtrip": 0.39},
               name="directed", title="directed")
    found, text = ports((tmp_path / "directed.sp").read_text())
    lane_ports = ports((ROOT / "spice/lane.spice").read_text())[0]["lane"]
    instance = next(line.split() for line in text.splitlines() if line.lower().startswith("xlane "))
    assert len(instance) - 2 == len(lane_ports)
    assert instance[1 + lane_ports.index("boost0")] == "boost0"
    assert instance[1 + lane_ports.index("vdd_eq")] == "vdd_eq"
    assert "vboost0 boost0_src 0 {vdd}" in text and "vboost1 boost1_src 0 0" in text
    assert any(line.startswith("veq vdd_eq 0 pwl(") for line in text.splitlines())
    assert "write directed.raw" in text


# Two transients side by side

FAKE_NGSPICE = """#!/bin/sh
case "$2" in
  directed.sp) echo "doAnalyses: TRAN:  Timestep too small"; exit 1;;
  *) echo "No. of Data Rows : 10";;
esac
"""


def test_transients_report_each_deck(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    cpu, failures = run_transients(tmp_path, ["lane", "directed"], 1)
    assert sorted(cpu) == ["directed", "lane"]
    assert list(failures) == ["directed"] and "timestep" in failures["directed"].lower()
    assert (tmp_path / "lane.log").read_text().startswith("No. of Data Rows")


def test_transients_past_their_minutes_are_stopped(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexec sleep 60\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(subprocess.TimeoutExpired):
        run_transients(tmp_path, ["lane", "directed"], 0.01)


def test_lane_margin_takes_each_bursts_worse_side():
    import receiver

    lane = {"latest_change_ps": -15.0, "earliest_departure_ps": 33.0,
            "directed_latest_change_ps": 5.0, "directed_earliest_departure_ps": 40.0}
    assert receiver.lane_margin(lane, 10.0) == pytest.approx(23.0)
    assert receiver.lane_margin(lane, 10.0, "directed_") == pytest.approx(5.0)
    with pytest.raises(KeyError):
        receiver.lane_margin({"latest_change_ps": -15.0}, 10.0, "directed_")
