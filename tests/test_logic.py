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
    for parameters, skews, _offset, start in logic.BYTES.values():
        assert (logic.CASES / f"{parameters}.json").is_file()
        assert len(skews) == 8
        assert start is None or len(start) == 3
