import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402

GOOD = """training_cycles = 3651
tcode = 19
tcode_first = 19
trim = 18
deskew0 = 16
deskew1 = 16
deskew2 = 17
deskew3 = 16
deskew4 = 16
deskew5 = 16
deskew6 = 18
deskew7 = 16
gate_cycle = 3
gate_fine = 6
flags = 0
failed = 0
lane_faults = 0
"""


def test_good_output_parses():
    result = training.parse(GOOD)
    assert result["training_cycles"] == 3651
    assert result["training_us"] == pytest.approx(1.8255)
    assert result["deskew"] == [16, 16, 17, 16, 16, 16, 18, 16]
    assert (result["gate_cycle"], result["gate_fine"]) == (3, 6)
    assert result["failed"] is False and result["flags"] == 0


@pytest.mark.parametrize("garbled", [
    GOOD.replace("trim = 18", "trim = eighteen"),
    GOOD.replace("tcode = 19\n", ""),
    GOOD + "tcode = 19\n",
    GOOD + "Segmentation fault\n",
    GOOD.replace("failed = 0", "failed = 2"),
])
def test_garbled_output_fails(garbled):
    with pytest.raises(training.TrainingError):
        training.parse(garbled)


def test_missing_binary_fails(tmp_path):
    for name in training.TABLES:
        (tmp_path / name).write_text("0\n")
    with pytest.raises(training.TrainingError, match="missing"):
        training.train(tmp_path, tmp_path / "run", binary=tmp_path / "no_such_binary")


def test_crashing_binary_fails(tmp_path):
    for name in training.TABLES:
        (tmp_path / name).write_text("0\n")
    binary = tmp_path / "crash.sh"
    binary.write_text("#!/bin/sh\necho 'training_cycles = 3651'\nexit 139\n")
    binary.chmod(0o755)
    with pytest.raises(training.TrainingError, match="exited 139"):
        training.train(tmp_path, tmp_path / "run", binary=binary)


def test_missing_pattern_table_fails(tmp_path):
    for name in ("pass.hex", "trim.hex", "gate.hex"):
        (tmp_path / name).write_text("0\n")
    binary = tmp_path / "train.sh"
    binary.write_text("#!/bin/sh\nexit 0\n")
    binary.chmod(0o755)
    with pytest.raises(training.TrainingError, match="pattern.hex is missing"):
        training.train(tmp_path, tmp_path / "run", binary=binary)
