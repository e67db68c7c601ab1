import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import burst  # noqa: E402


def test_prbs7_first_bits():
    # worked by hand from b[n] = b[n-7] xor b[n-6] with seven ones before bit 0
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert burst.prbs7(14).tolist() == expected


def test_prbs7_period():
    bits = burst.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        if 127 % period == 0:
            assert not np.array_equal(bits[:127 - period], bits[period:127])


def test_prbs7_rejects_bad_state():
    with pytest.raises(ValueError):
        burst.prbs7(10, state=0)
    with pytest.raises(ValueError):
        burst.prbs7(2.5)


def test_burst_fields():
    data = burst.prbs7(128)
    read = burst.read_burst(data, idle_before=3, static_postamble=5, idle_after=2)
    assert len(read) == 3 + 8 + 8 + 128 + 4 + 5 + 2
    assert read.fields["static_preamble"] == (3, 11)
    assert read.fields["toggling_preamble"] == (11, 19)
    assert read.fields["data"] == (19, 147)
    assert read.fields["toggling_postamble"] == (147, 151)
    assert read.fields["static_postamble"] == (151, 156)
    assert np.array_equal(read.dq[19:147], data)
    assert np.all(read.dq[:19] == 1) and np.all(read.dq[147:] == 1)


def test_burst_strobes():
    read = burst.read_burst(np.ones(8, dtype=int))
    start, stop = read.fields["static_preamble"]
    assert np.all(read.strobe_t[start:stop] == 0) and np.all(read.strobe_c[start:stop] == 1)
    start, stop = read.fields["toggling_preamble"][0], read.fields["toggling_postamble"][1]
    assert read.strobe_t[start:start + 4].tolist() == [1, 0, 1, 0]
    assert np.all(read.strobe_c[start:stop] == 1 - read.strobe_t[start:stop])
    assert read.strobe_t[stop - 1] == 0
    start, stop = read.fields["static_postamble"]
    assert np.all(read.strobe_t[start:stop] == 0)

    # idle: nothing pulls, both strobes high
    idle = slice(*read.fields["idle_before"])
    assert np.all(read.strobe_t[idle] == 1) and np.all(read.strobe_c[idle] == 1)
    assert not read.ctl("strobe_t")[idle].any()
    assert read.ctl("strobe_t")[read.fields["static_preamble"][0]] == 1
    assert read.ctl("dq").sum() == 0


def test_burst_rejects_garbled_data():
    with pytest.raises(ValueError):
        burst.read_burst([0, 1, 2, 1])
    with pytest.raises(ValueError):
        burst.read_burst([0, 1, 1])
    with pytest.raises(ValueError):
        burst.read_burst([])
    with pytest.raises(ValueError):
        burst.read_burst([0.5, 1, 1, 0])
    with pytest.raises(ValueError):
        burst.read_burst([1, 0, 1, 0], static_postamble=3)


def test_neighbour_data_is_fixed():
    first = burst.neighbour_data(burst.NEIGHBOUR_SEEDS[0])
    assert len(first) == 128
    assert np.array_equal(first, burst.neighbour_data(burst.NEIGHBOUR_SEEDS[0]))
    assert not np.array_equal(first, burst.neighbour_data(burst.NEIGHBOUR_SEEDS[1]))


def test_pwl_edges():
    points = burst.pwl_points([0, 1, 1, 0], ui=100e-12, edge=20e-12, start=10e-12)
    times = [t for t, _ in points]
    values = [v for _, v in points]
    assert np.allclose(times, [10e-12, 110e-12, 130e-12, 310e-12, 330e-12, 410e-12])
    assert values == [0, 0, 1, 1, 0, 0]


def test_pwl_source_text():
    text = burst.pwl_source("Vctl", "ctl", [0, 1], per_line=2)
    assert text.startswith("Vctl ctl 0 pwl(0 0 1.25e-10 0\n+ 1.5e-10 1 2.5e-10 1)")


def test_pwl_rejects_garbled_control():
    with pytest.raises(ValueError):
        burst.pwl_points([0, 2, 0])
    with pytest.raises(ValueError):
        burst.pwl_points([])
    with pytest.raises(ValueError):
        burst.pwl_points([0, 1], edge=200e-12)
    with pytest.raises(ValueError):
        burst.pwl_points([0, float("nan")])
    with pytest.raises(ValueError):
        burst.pwl_source("Rctl", "ctl", [0, 1])
