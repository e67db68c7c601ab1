#!/usr/bin/env python3
"""Active area of one bit and of the shared strobe path, from the netlists' devices."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Footprint rule: a FinFET finger spans its fins plus two of fin pitch across, and two poly
# pitches along, so one finger of n fins takes (n + 2) * 27 nm by 2 * 54 nm.
FIN_PITCH_UM = 0.027
POLY_PITCH_UM = 0.054
FIN_OVERHEAD = 2
POLY_PITCHES = 2
# Capacitors are counted as nmos_lvt MOS capacitors. A ten-fin unit gave 0.535 fF at half the
# supply on the TT model (ac, 1 GHz), on 0.035 um2 under the rule above.
MOS_CAP_FF_PER_UM2 = 15.0
# Ideal resistors are left out, because the kit has no resistor device to give them a size. They
# are listed by the command line so that the figure can be revised once one is chosen.
FINFET_MODELS = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt", "sram")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
# Corner scales are taken at 1, since the drawn size is the nominal one
SCALES = {"cap_scale", "res_scale"}

# The bit and the strobe path are the hand-written subcircuits of the lane
BIT = "bit"
STROBE_PATH = "strobe_path"
LANE_DECKS = ("bit.spice", "strobe_path.spice")
# The spine repeaters sit in the byte routes of the lane deck and count with the strobe path
SPINE_DECKS = ("wire.spice", "lane.spice")
SPINE_REPEATER = "spine_repeater"


class AreaError(ValueError):
    pass


@dataclass
class Area:
    finfet_um2: float = 0.0
    capacitor_um2: float = 0.0
    fins: int = 0
    capacitance_ff: float = 0.0
    resistors: list = field(default_factory=list)
    wire_loads: int = 0

    @property
    def total_um2(self):
        return self.finfet_um2 + self.capacitor_um2

    def add(self, other, times=1):
        self.finfet_um2 += times * other.finfet_um2
        self.capacitor_um2 += times * other.capacitor_um2
        self.fins += times * other.fins
        self.capacitance_ff += times * other.capacitance_ff
        self.resistors += other.resistors * times
        self.wire_loads += times * other.wire_loads


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def value(text):
    """A plain value or a braced product of numbers and corner scales, at nominal."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        result = 1.0
        for factor in text[1:-1].split("*"):
            factor = factor.strip()
            result *= 1.0 if factor.lower() in SCALES else number(factor)
        return result
    return number(text)


def parameters(fields):
    found = {}
    for item in fields:
        if "=" in item:
            key, _, text = item.partition("=")
            found[key.lower()] = text
    return found


def subcircuits(text):
    """Element lines of every subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            if current in found:
                raise AreaError(f"subcircuit {current} is defined twice")
            found[current] = []
        elif word == ".ends":
            current = None
        elif current is not None and not word.startswith("."):
            found[current].append(line)
    return found


def finfet_area(name, fields):
    settings = parameters(fields)
    if "nfin" not in settings:
        raise AreaError(f"{name} has no nfin")
    fins = round(value(settings["nfin"]))
    fingers = round(value(settings.get("nf", "1")))
    copies = round(value(settings.get("m", "1")))
    if fins < 1 or fingers < 1 or copies < 1:
        raise AreaError(f"{name} has nfin {fins}, nf {fingers}, m {copies}")
    finger_um2 = (fins + FIN_OVERHEAD) * FIN_PITCH_UM * POLY_PITCHES * POLY_PITCH_UM
    return finger_um2 * fingers * copies, fins * fingers * copies


def area_of(cells, name, seen=()):
    """Area of one subcircuit with everything it instantiates."""
    name = name.lower()
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    total = Area()
    for line in cells[name]:
        fields = line.split()
        element = fields[0]
        kind = element[0].lower()
        if kind == "n":
            if len(fields) < 6 or fields[5].lower() not in FINFET_MODELS:
                raise AreaError(f"{name}: {element} is not a FinFET of the kit")
            finfet_um2, fins = finfet_area(element, fields[6:])
            total.finfet_um2 += finfet_um2
            total.fins += fins
        elif kind == "c":
            copies = round(value(parameters(fields[4:]).get("m", "1")))
            # estimated wire loads stand for routing, which has no device area
            if "wire_scale" in fields[3].lower():
                total.wire_loads += copies
                continue
            farads = value(fields[3]) * copies
            total.capacitance_ff += farads * 1e15
            total.capacitor_um2 += farads * 1e15 / MOS_CAP_FF_PER_UM2
        elif kind == "r":
            copies = round(value(parameters(fields[4:]).get("m", "1")))
            total.resistors += [(f"{name}.{element}", value(fields[3]))] * copies
        elif kind == "v" and len(fields) == 4 and value(fields[3]) == 0:
            # a zero-volt source that breaks a loop for its stability test
            continue
        elif kind == "x":
            cell = next(item for item in reversed(fields[1:]) if "=" not in item)
            copies = round(value(parameters(fields[1:]).get("m", "1")))
            total.add(area_of(cells, cell, (*seen, name)), copies)
        else:
            raise AreaError(f"{name}: element {element} has no area rule")
    return total


def lane_area(netlist, spice=ROOT / "spice"):
    """Areas of one bit and of the strobe path from the cells and the lane's own decks."""
    text = Path(netlist).read_text()
    for deck in LANE_DECKS:
        text += "\n" + (Path(spice) / deck).read_text()
    cells = subcircuits(text)
    bit, strobe = area_of(cells, BIT), area_of(cells, STROBE_PATH)

    spine = subcircuits("\n".join((Path(spice) / deck).read_text() for deck in SPINE_DECKS))
    repeaters = sum(1 for line in spine.get("lane", []) if line.split()[-1].lower() == SPINE_REPEATER)
    if repeaters:
        strobe.add(area_of(spine, SPINE_REPEATER), repeaters)
    return {"active_area_um2": bit.total_um2 + strobe.total_um2, "bit_area_um2": bit.total_um2,
            "strobe_path_area_um2": strobe.total_um2}, {BIT: bit, STROBE_PATH: strobe}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", nargs="+", help="cell netlists (default: build/netlist/*.spice)")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of bit.spice and strobe_path.spice")
    args = parser.parse_args()

    paths = [Path(path) for path in args.netlist] if args.netlist else sorted((ROOT / "build/netlist").glob("*.spice"))
    if not paths:
        print("no cell netlist: run make netlists", file=sys.stderr)
        return 1
    try:
        text = "\n".join(path.read_text() for path in paths)
        cells = subcircuits(text + "".join("\n" + (Path(args.spice) / deck).read_text() for deck in LANE_DECKS))
        parts = {cell: area_of(cells, cell) for cell in cells}
    except (AreaError, OSError) as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1

    print(f"{'subcircuit':<16} {'fins':>6} {'FinFET um2':>11} {'C fF':>8} {'C um2':>8} {'R':>3} {'total um2':>10}")
    for cell, part in parts.items():
        print(f"{cell:<16} {part.fins:>6} {part.finfet_um2:>11.3f} {part.capacitance_ff:>8.1f} "
              f"{part.capacitor_um2:>8.3f} {len(part.resistors):>3} {part.total_um2:>10.3f}")
    bit, strobe = parts.get(BIT), parts.get(STROBE_PATH)
    if bit is None or strobe is None:
        print("the bit or the strobe path is missing", file=sys.stderr)
        return 1
    print(f"bit_area_um2 = {bit.total_um2:.4g}\nstrobe_path_area_um2 = {strobe.total_um2:.4g}\n"
          f"active_area_um2 = {bit.total_um2 + strobe.total_um2:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
