import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402

GOOD = """training_cycles = 6764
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
boost = 2
flags = 0
failed = 0
lane_faults = 0
gate_cycles = 531
trip_cycles = 1060
trim_cycles = 2078
deskew_cycles = 408
boost_cycles = 2073
final_cycles = 612
"""


def test_good_output_parses():
    result = training.parse(GOOD)
    assert result["training_cycles"] == 6764
    assert result["training_us"] == pytest.approx(3.382)
    assert result["deskew"] == [16, 16, 17, 16, 16, 16, 18, 16]
    assert (result["gate_cycle"], result["gate_fine"]) == (3, 6)
    assert result["boost"] == 2
    assert result["step_us"]["boost"] == pytest.approx(1.0365)
    assert result["step_us"]["gate"] == pytest.approx(0.2655)
    assert result["failed"] is False and result["flags"] == 0


@pytest.mark.parametrize("garbled", [
    GOOD.replace("trim = 18", "trim = eighteen"),
    GOOD.replace("tcode = 19\n", ""),
    GOOD + "tcode = 19\n",
    GOOD + "Segmentation fault\n",
    GOOD.replace("failed = 0", "failed = 2"),
    GOOD.replace("boost = 2", "boost = 4"),
    GOOD.replace("boost_cycles = 2073\n", ""),
    GOOD.replace("trim_cycles = 2078", "trim_cycles = -1"),
    GOOD.replace("final_cycles = 612", "final_cycles = 9999"),
])
def test_garbled_output_fails(garbled):
    with pytest.raises(training.TrainingError):
        training.parse(garbled)


def every_table(folder, leave_out=()):
    for code in range(training.BOOST_CODES):
        (folder / f"boost{code}").mkdir()
        for name in training.TABLES:
            if (code, name) not in leave_out:
                (folder / f"boost{code}" / name).write_text("0\n")


def test_missing_binary_fails(tmp_path):
    every_table(tmp_path)
    with pytest.raises(training.TrainingError, match="missing"):
        training.train(tmp_path, tmp_path / "run", binary=tmp_path / "no_such_binary")


def test_crashing_binary_fails(tmp_path):
    every_table(tmp_path)
    binary = tmp_path / "crash.sh"
    binary.write_text("#!/bin/sh\necho 'training_cycles = 3651'\nexit 139\n")
    binary.chmod(0o755)
    with pytest.raises(training.TrainingError, match="exited 139"):
        training.train(tmp_path, tmp_path / "run", binary=binary)


@pytest.mark.parametrize("code, name", [(3, "pattern.hex"), (1, "directed.hex")])
def test_missing_table_fails(tmp_path, code, name):
    every_table(tmp_path, leave_out=[(code, name)])
    binary = tmp_path / "train.sh"
    binary.write_text("#!/bin/sh\nexit 0\n")
    binary.chmod(0o755)
    with pytest.raises(training.TrainingError, match=f"boost{code}/{name} is missing"):
        training.train(tmp_path, tmp_path / "run", binary=binary)
