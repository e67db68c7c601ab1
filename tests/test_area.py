import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import area  # noqa: E402

CASE = ROOT / "tests/cases/area_small.spice"
# one finger of n fins under the rule, in um2
FINGER = {fins: (fins + 2) * 0.027 * 2 * 0.054 for fins in (2, 3)}


def cells():
    return area.subcircuits(CASE.read_text())


def test_inverter_counts_fingers_and_skips_the_wire():
    inverter = area.area_of(cells(), "inverter")
    assert inverter.fins == 3 + 2 * 2
    assert inverter.finfet_um2 == pytest.approx(FINGER[3] + 2 * FINGER[2])
    assert inverter.capacitor_um2 == 0
    assert inverter.wire_loads == 1


def test_bit_multiplies_instances_and_counts_the_capacitor():
    bit = area.area_of(cells(), "bit")
    inverter = FINGER[3] + 2 * FINGER[2]
    assert bit.finfet_um2 == pytest.approx(3 * inverter)
    assert bit.capacitance_ff == pytest.approx(3.0)
    assert bit.capacitor_um2 == pytest.approx(3.0 / area.MOS_CAP_FF_PER_UM2)
    assert bit.resistors == [("bit.R1", pytest.approx(5e3))]
    assert bit.wire_loads == 3


def test_continuation_lines_join():
    strobe = area.area_of(cells(), "strobe_path")
    assert strobe.total_um2 == pytest.approx(FINGER[3] + 2 * FINGER[2])


def test_lane_area_adds_bit_and_strobe_path(tmp_path):
    text = CASE.read_text()
    bit_start = text.index(".subckt bit ")
    strobe_start = text.index(".subckt strobe_path ")
    (tmp_path / "cells.spice").write_text(text[:bit_start])
    (tmp_path / "bit.spice").write_text(text[bit_start:strobe_start])
    (tmp_path / "strobe_path.spice").write_text(text[strobe_start:])
    (tmp_path / "wire.spice").write_text(".subckt spine_repeater in out vdd vss\n"
                                         "Nn out in vss vss nmos_lvt l=21n nfin=2\n.ends\n")
    (tmp_path / "lane.spice").write_text(".subckt lane a b c vdd vss\nXr1 a b vdd vss spine_repeater\n"
                                         "Xr2 b c vdd vss spine_repeater\n.ends\n")
    sizes, parts = area.lane_area(tmp_path / "cells.spice", tmp_path)
    assert sizes["active_area_um2"] == pytest.approx(sizes["bit_area_um2"] + sizes["strobe_path_area_um2"])
    assert sizes["bit_area_um2"] == pytest.approx(parts["bit"].total_um2)
    strobe = area.area_of(cells(), "strobe_path")
    assert parts["strobe_path"].total_um2 == pytest.approx(strobe.total_um2 + 2 * FINGER[2])


@pytest.mark.parametrize("line, message", [
    ("Nx d g s b nmos_lvt l=21n", "no nfin"),
    ("Nx d g s b nch l=21n nfin=2", "not a FinFET"),
    ("Vx a 0 1", "no area rule"),
    ("Cx a 0 {3f*unknown}", "SPICE number"),
    ("Xx a b missing", "no subcircuit missing"),
])
def test_what_cannot_be_counted_fails(line, message):
    text = f".subckt top a b\n{line}\n.ends\n"
    with pytest.raises(area.AreaError, match=message):
        area.area_of(area.subcircuits(text), "top")


def test_project_netlists_give_an_area():
    netlists = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not netlists:
        pytest.fail("build/netlist is empty: run make netlists")
    text = "\n".join(path.read_text() for path in netlists)
    found = area.subcircuits(text + "\n" + (ROOT / "spice/bit.spice").read_text()
                             + "\n" + (ROOT / "spice/strobe_path.spice").read_text())
    bit, strobe = area.area_of(found, "bit"), area.area_of(found, "strobe_path")
    assert bit.fins > 0 and strobe.fins > 0
    assert bit.total_um2 > 0 and strobe.total_um2 > 0
