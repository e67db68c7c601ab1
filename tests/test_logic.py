import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_figures_parse():
    found = logic.figures(["case_checks = 12", "case_failures = 0"], ["case_checks", "case_failures"])
    assert found == {"case_checks": 12, "case_failures": 0}


@pytest.mark.parametrize("lines", [
    ["case_checks = 12"],
    ["case_checks = 12", "case_failures = none"],
    ["case_checks = 12", "case_failures = 0", "%Error: model crashed"],
])
def test_unparsed_or_missing_figures_fail(lines):
    with pytest.raises(logic.BenchError):
        logic.figures(lines, ["case_checks", "case_failures"])


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BINARY", tmp_path / "umari_logic_bench")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.main()


def test_every_case_has_its_tables():
    for _case, _label, table, _line in logic.CASE_LIST:
        assert table in logic.BYTES


def test_every_byte_has_its_parameters():
    for parameters, skews, _offset, start, equaliser in logic.BYTES.values():
        assert (logic.CASES / f"{parameters}.json").is_file()
        assert len(skews) == 8
        assert start is None or len(start) == 3
        assert equaliser in logic.EQUALISERS


def test_equalisers_load_with_four_codes():
    for name in logic.EQUALISERS:
        codes = logic.case_parameters("blocks_tt", name)["equaliser"]["codes"]
        assert len(codes) == 4
        assert all(code["dc_gain"] == 1.0 for code in codes)
    rising = [code["gain_4ghz_db"] for code in logic.case_parameters("blocks_tt", "rising")["equaliser"]["codes"]]
    assert rising == pytest.approx([0.0, 2.0, 4.0, 8.0], abs=0.05)
    flat = logic.case_parameters("blocks_tt", "flat")["equaliser"]["codes"]
    assert all(code["gain_4ghz_db"] == 0.0 for code in flat)


def test_garbled_case_file_fails(monkeypatch, tmp_path):
    (tmp_path / "broken.json").write_text("{")
    monkeypatch.setattr(logic, "CASES", tmp_path)
    with pytest.raises(logic.BenchError, match="broken.json"):
        logic.case_parameters("broken", "flat")


def test_boost_cases_are_listed():
    cases = {label: (case, table) for case, label, table, _line in logic.CASE_LIST}
    assert cases["no_boost"][0] == "no_boost"
    assert logic.BYTES[cases["boost_high_ss"][1]][4] == "rising"
    assert logic.BYTES[cases["boost_middle_ss"][1]][4] == "peaked"


def test_reset_boost_is_the_rtl_one():
    text = (logic.ROOT / "rtl" / "umari_logic.sv").read_text()
    resets = re.findall(r"trained_boost\s*<= 2'd(\d);", text)
    assert len(resets) == 2 and {int(value) for value in resets} == {logic.RESET_BOOST}
    bench = (logic.ROOT / "benches" / "logic" / "bench.cpp").read_text()
    assert f"constexpr int RESET_BOOST = {logic.RESET_BOOST};" in bench


def test_listed_misses_are_cases_with_a_reason():
    labels = {label for _case, label, _table, _line in logic.CASE_LIST}
    for label, reason in logic.LISTED_MISSES.items():
        assert label in labels and reason
