import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import area  # noqa: E402
import mismatch  # noqa: E402

CELLS = ("termination", "comparator", "trip_bias", "strobe_receiver", "gate_delay", "deskew",
         "steering", "demux")
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
RUN = ROOT / "build/test_junctions"


def rule(fins):
    area_m2 = fins * 891e-18
    perimeter_m = (fins * 27 + 66) * 1e-9
    return {"asej": area_m2, "adej": area_m2, "psej": perimeter_m, "pdej": perimeter_m}


def statements(text):
    """Element lines outside .control blocks, continuation lines joined, comments dropped."""
    found, control = [], False
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw.strip())[0].strip()
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def transistors(text):
    return [line for line in statements(text) if line[0] in "nN"]


def junction_fault(line):
    """None for a transistor line that follows the rule, or what is wrong with it."""
    words = line.split()
    if len(words) < 6 or words[5].lower() not in area.FINFET_MODELS:
        return "not a FinFET of the kit"
    settings = area.parameters(words[6:])
    missing = [key for key in JUNCTION_KEYS if key not in settings]
    if missing:
        return f"no {', '.join(missing)}"
    if "nfin" not in settings or not re.fullmatch(r"\d+", settings["nfin"]):
        return "nfin is not a plain integer"
    # The rule is for one finger of nfin fins
    if area.number(settings.get("nf", "1")) != 1:
        return "more than one finger"
    fins = int(settings["nfin"])
    for key, expected in rule(fins).items():
        try:
            given = area.number(settings[key])
        except area.AreaError:
            return f"{key}={settings[key]} is not a plain number"
        if given != pytest.approx(expected, rel=1e-9):
            return f"{key}={settings[key]}, the rule gives {expected:.4g} for nfin={fins}"
    return None


def faults(text):
    return [(line, fault) for line in transistors(text) if (fault := junction_fault(line))]


# Rule and parser

def test_rule_example():
    assert junction_fault("N1 d g s b nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 "
                          "psej=174n pdej=174n") is None


@pytest.mark.parametrize("line, fault", [
    ("N1 d g s b nmos_lvt l=21n nfin=4", "no asej, adej, psej, pdej"),
    ("N1 d g s b nmos_lvt l=21n nfin=4 asej=3564e-18 adej=3564e-18 psej=174n", "no pdej"),
    ("N1 d g s b nmos_lvt l=21n nfin=2 asej=3564e-18 adej=3564e-18 psej=174n pdej=174n",
     "the rule gives"),
    ("N1 d g s b nmos_lvt l=21n nfin={n} asej=891e-18 adej=891e-18 psej=93n pdej=93n",
     "plain integer"),
    ("N1 d g s b nmos_lvt l=21n nfin=1 asej={a} adej=891e-18 psej=93n pdej=93n",
     "not a plain number"),
    ("N1 d g s b nch l=21n nfin=1 asej=891e-18 adej=891e-18 psej=93n pdej=93n", "not a FinFET"),
])
def test_rule_catches(line, fault):
    assert fault in junction_fault(line)


def test_continuation_lines_are_joined():
    text = ("N1 d g s b pmos_lvt l=21n nfin=1\n+ asej=891e-18 adej=891e-18\n"
            "+ psej=93n pdej=93n\nndrive a b c d nmos_lvt l=21n nfin=3\n"
            ".control\nnoise v(a) vin dec 10 1 1g\n.endc\n")
    found = faults(text)
    assert [line.split()[0] for line, _ in found] == ["ndrive"]


# Every netlist

def cell_netlists():
    folder = ROOT / "build/netlist"
    missing = [cell for cell in CELLS if not (folder / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no netlist of {', '.join(missing)} in build/netlist: run make netlists")
    return [folder / f"{cell}.spice" for cell in CELLS]


def hand_written():
    paths = sorted((ROOT / "spice").glob("*.spice"))
    paths += sorted(path for path in (ROOT / "spice/behavioural").iterdir() if path.is_file())
    paths += sorted((ROOT / "benches/blocks").glob("*.sp"))
    return paths


def test_every_cell_transistor_carries_its_junctions():
    for path in cell_netlists():
        text = path.read_text()
        assert transistors(text), f"{path.name} holds no transistor"
        assert not faults(text), f"{path.name}: {faults(text)[:3]}"


@pytest.mark.parametrize("path", hand_written(), ids=lambda path: path.name)
def test_every_hand_written_transistor_carries_its_junctions(path):
    found = faults(path.read_text())
    assert not found, f"{path.relative_to(ROOT)}: {found[:3]}"


def test_hand_written_decks_hold_transistors():
    assert sum(len(transistors(path.read_text())) for path in hand_written()) > 0


def test_drawn_copies_keep_their_junctions():
    text = "\n".join(path.read_text() for path in cell_netlists())
    for cell in (mismatch.COMPARATOR, mismatch.RECEIVER):
        _, drawn = mismatch.drawn_cells(text, cell, (1,), 2)
        lines = transistors(drawn)
        assert len(lines) == 2 * mismatch.device_count(text, cell)
        assert all("delvtrand=" in line for line in lines)
        assert not faults(drawn), faults(drawn)[:3]


def test_area_reads_netlists_with_junctions():
    cells = area.subcircuits("\n".join(path.read_text() for path in cell_netlists()))
    for cell in CELLS:
        assert area.area_of(cells, cell).fins > 0


# Junction capacitance in the simulator

def test_built_transistor_has_junction_capacitance():
    line = next(line for line in transistors((ROOT / "build/netlist/strobe_receiver.spice").read_text())
                if line.split()[5].lower() == "nmos_lvt")
    words = line.split()
    device = " ".join(["Ndut", "d", "g", "0", "0"] + words[5:])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n"
                                    f"osdi {kit / 'models/osdi/bsimcmg.osdi'}\n")
    (RUN / "deck.sp").write_text(
        "* junction capacitance of one built transistor\n"
        f".include {kit / 'models/ngspice/7nm_TT.pm'}\n"
        "vd d 0 0.35\nvg g 0 0.35\n"
        f"{device}\n"
        ".control\nop\nshow ndut : cjdt : cjst\nquit\n.endc\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=RUN, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, timeout=120)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    (RUN / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {RUN / 'run.log'}"

    found = {}
    for key in ("cjdt", "cjst"):
        match = re.search(rf"^\s*{key}\s+(\S+)", result.stdout, re.MULTILINE | re.IGNORECASE)
        assert match, f"no {key} in {RUN / 'run.log'}"
        found[key] = float(match.group(1))
    assert found["cjdt"] > 0 and found["cjst"] > 0, found
