import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel as model  # noqa: E402

spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# S21 from ngspice's far-end voltage

def test_s21_db_known_loss():
    freq = np.linspace(0, 12e9, 481)
    # -8 dB of S21 is a far-end voltage of half that, for a 1 V source behind 50 ohm
    far = 0.5 * 10 ** (-8 / 20) * np.exp(-2j * np.pi * freq * 300e-12)
    assert bench.s21_db(freq, far) == pytest.approx(-8.0, abs=1e-9)


def test_s21_db_interpolates_between_points():
    freq = np.array([3e9, 5e9])
    far = 0.5 * np.array([10 ** (-6 / 20), 10 ** (-10 / 20)])
    assert bench.s21_db(freq, far, 4e9) == pytest.approx(-8.0)


def test_s21_db_rejects_garbled_sweep():
    freq = np.linspace(0, 3e9, 10)
    with pytest.raises(bench.BenchError):
        bench.s21_db(freq, np.ones(10))
    with pytest.raises(bench.BenchError):
        bench.s21_db(np.linspace(0, 8e9, 10), np.full(10, np.nan))
    with pytest.raises(bench.BenchError):
        bench.s21_db([], [])
    with pytest.raises(bench.BenchError):
        bench.s21_db(np.linspace(0, 8e9, 10), np.zeros(10))


def test_worst_fext_in_both_orders():
    assert bench.worst_fext(-28.4, -27.6) == -27.6
    assert bench.worst_fext(-27.6, -28.4) == -27.6
    with pytest.raises(bench.BenchError):
        bench.worst_fext(-28.0, float("nan"))


# Pulse against the inverse FFT

def test_response_from_s21_is_a_delayed_half_pulse():
    freq = np.arange(1601) * 25e6
    delay = 300e-12
    time, wave = model.response_from_s21(freq, np.exp(-2j * np.pi * freq * delay),
                                         125e-12, 25e-12, start=50e-12)
    assert wave.max() == pytest.approx(0.5, abs=0.01)
    # 50 % points of the source sit at 62.5 ps and 187.5 ps
    above = time[wave > 0.25]
    assert above[0] == pytest.approx(delay + 62.5e-12, abs=2e-12)
    assert above[-1] == pytest.approx(delay + 187.5e-12, abs=2e-12)


def test_pulse_error_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    reference = 0.3 * np.exp(-(((time - 0.5e-9) / 60e-12) ** 2))
    bump = 0.009 * np.exp(-(((time - 0.7e-9) / 30e-12) ** 2))
    assert bench.pulse_error_pct(time, reference + bump, time, reference) == pytest.approx(3.0, rel=1e-3)
    assert bench.pulse_error_pct(time, 2 * reference, time, reference) == pytest.approx(100.0)
    assert bench.pulse_error_pct(time, -reference, time, reference) == pytest.approx(200.0)


def test_pulse_error_rejects_short_or_empty_runs():
    time = np.arange(0, 2e-9, 1e-12)
    reference = np.exp(-(((time - 0.5e-9) / 60e-12) ** 2))
    with pytest.raises(bench.BenchError):
        bench.pulse_error_pct(time[:400], reference[:400], time, reference)
    with pytest.raises(bench.BenchError):
        bench.pulse_error_pct(time, reference, time, np.zeros_like(time))
    with pytest.raises(bench.BenchError):
        bench.pulse_error_pct(time[:5], reference[:5], time, reference)


# Static swing

def test_swing_known_answer():
    assert bench.swing_mv(0.7, 0.451) == pytest.approx(249.0)
    with pytest.raises(bench.BenchError):
        bench.swing_mv(0.7, 0.75)
    with pytest.raises(bench.BenchError):
        bench.swing_mv(0.7, float("nan"))


# ngspice output files and logs

def _write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_complex(tmp_path):
    path = _write(tmp_path / "ac.dat",
                  " frequency v(far) v(far)\n 0.0 0.5 0.0\n 4e9 0.1 -0.2\n")
    data = bench.read_wrdata(path, ["v(far)"], complex_values=True, min_rows=2)
    assert data["scale"].tolist() == [0.0, 4e9]
    assert data["v(far)"][1] == pytest.approx(0.1 - 0.2j)


def test_read_wrdata_rejects_garbled_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(tmp_path / "missing.dat", ["v(far)"])
    empty = _write(tmp_path / "empty.dat", "")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(empty, ["v(far)"])
    cut = _write(tmp_path / "cut.dat", " time v(far)\n 0.0 0.5\n 1e-12\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(cut, ["v(far)"])
    short = _write(tmp_path / "short.dat", " time v(far)\n 0.0 0.5\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(short, ["v(far)"], min_rows=100)
    renamed = _write(tmp_path / "renamed.dat", " time v(near)\n 0.0 0.5\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(renamed, ["v(far)"])
    broken = _write(tmp_path / "nan.dat", " time v(far)\n 0.0 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(broken, ["v(far)"])


def test_check_log():
    bench.check_log(f"Circuit: * deck\nNo. of Data Rows : 481\n{bench.DONE}\n")
    with pytest.raises(bench.BenchError):
        bench.check_log("")
    with pytest.raises(bench.BenchError):
        bench.check_log("Circuit: * deck\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(bench.BenchError):
        bench.check_log(f"Error: no such vector v(far)\n{bench.DONE}\n")
    with pytest.raises(bench.BenchError):
        bench.check_log("Circuit: * deck\nNo. of Data Rows : 481\n")


# The generator's own model

def test_model_meets_its_targets():
    ladders = model.design()
    assert model.insertion_loss_db(ladders["channel_8db"])[0] == pytest.approx(8.0, abs=0.01)
    assert model.insertion_loss_db(ladders["channel_10db"])[0] == pytest.approx(10.0, abs=0.01)
    assert model.fext_db(ladders["channel_8db_coupled"])[0] == pytest.approx(-28.0, abs=0.01)
    assert max(ladders["channel_8db"].inductance) < 10e-12 * model.Z0


def test_model_is_mirror_symmetric():
    ladder = model.design()["channel_8db_coupled"]
    s = model.s_matrix(ladder, np.array([1e9, 4e9, 10e9]))
    assert np.allclose(s[:, 4, 0], s[:, 1, 3])
    assert np.allclose(s[:, 4, 0], s[:, 4, 2])
    assert np.allclose(s, s.transpose(0, 2, 1))


def test_netlist_matches_ladder():
    ladder = model.design()["channel_8db"]
    text = model.subckt_text(ladder)
    assert text.splitlines()[2] == ".subckt channel_8db near far"
    elements = [line.split()[0] for line in text.splitlines() if line[:1].isalpha()]
    assert len(elements) == len(set(elements))
    assert sum(name.startswith("Cd") for name in elements) == ladder.sections
    assert not any(name[0] in "TOPY" for name in elements)
