import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from lane import code_bits, trip_initial_conditions  # noqa: E402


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
