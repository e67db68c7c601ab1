#!/usr/bin/env python3
"""Bench channel of the read path: package, board and package as lumped RLGC ladders.

    Z(f) = R + j w L + sum_k (R_k * j w L_k) / (R_k + j w L_k)          skin branches
    Y(f) = j w C + sum_k j w C_k / (1 + j w R_k C_k)                    dielectric branches
    [V; I]_near = prod over sections of [[1, 0], [Y, 1]] [[1, Z], [0, 1]] [V; I]_far
    S from the chain with every port in Z0 = 50 ohm

The ladders are written as SPICE subcircuits and solved here by chained ABCD matrices. Port
`near` is the driving end and `far` the receiving end, as in crosstalk terms. Every ladder is
mirror-symmetric, so a deck may turn it either way round.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

Z0 = 50.0
PAD_CAPACITANCE = 200e-15
SECTION_DELAY = 5e-12
CHECK_FREQUENCY = 4e9

# Skin loss is a sum of parallel RL branches and dielectric loss a sum of series RC (Debye)
# branches. Each section carries only one branch of each kind, taken in turn, and the DC
# resistance sits in every fourth section. A cycle of four 5 ps sections is still short against
# a wavelength at 12 GHz, and this saves three nodes a section.
SKIN_POLES = (0.3e9, 1.2e9, 4.8e9, 19.2e9)
DIELECTRIC_POLES = (0.5e9, 2.5e9, 12.5e9)
FIT_BAND = (0.3e9, 15e9)

# FEXT grows with Lm/L - Cm/C, so the capacitive share is fixed and the inductive one tuned.
CAPACITIVE_SHARE = 0.5

TARGET_LOSS_DB = 8.0
TARGET_LOSS_LONG_DB = 10.0
TARGET_FEXT_DB = -28.0


@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    delay: float
    dc_resistance: float
    skin_ohm_per_ns: float
    tan_delta: float
    coupled: bool = False


# The loss tangents are high for any laminate because 8 dB is packed into a short delay. They
# keep the loss at 4 GHz about half skin and half dielectric, which sets the pulse tail.
PACKAGE = Segment("package", 40e-12, 0.1, 180.0, 0.06)
BOARD = Segment("board", 250e-12, 0.3, 120.0, 0.12, coupled=True)


def _sig(value):
    return float(f"{value:.6g}")


@dataclasses.dataclass
class Ladder:
    """One or three lines of pi-sections, nodes 0 (near) to N (far)."""

    name: str
    lines: int
    inductance: np.ndarray
    resistance: np.ndarray
    skin_resistance: np.ndarray
    skin_inductance: np.ndarray
    coupling: np.ndarray
    capacitance: np.ndarray
    mutual: np.ndarray
    dielectric: list
    delay: float

    @property
    def sections(self):
        return len(self.inductance)

    def rounded(self):
        sig = np.vectorize(_sig)
        return dataclasses.replace(
            self,
            inductance=sig(self.inductance),
            resistance=sig(self.resistance),
            skin_resistance=sig(self.skin_resistance),
            skin_inductance=sig(self.skin_inductance),
            coupling=sig(self.coupling),
            capacitance=sig(self.capacitance),
            mutual=sig(self.mutual),
            dielectric=[(node, _sig(r), _sig(c)) for node, r, c in self.dielectric],
        )


# Branch fits

def _branch_basis(freq, poles):
    ratio = np.asarray(freq)[:, None] / np.asarray(poles)[None, :]
    return ratio**2 / (1 + ratio**2)


def _fit(poles, exponent):
    """Branch weights whose sum follows f**exponent over the fit band, 1 at 4 GHz."""
    freq = np.geomspace(*FIT_BAND, 200)
    target = (freq / CHECK_FREQUENCY) ** exponent
    weights, _ = nnls(_branch_basis(freq, poles) / target[:, None], np.ones_like(freq))
    if np.any(weights <= 0):
        raise ValueError(f"poles {poles} leave an empty branch")
    return weights / (_branch_basis([CHECK_FREQUENCY], poles)[0] @ weights)


def fit_skin_weights():
    return _fit(SKIN_POLES, 0.5)


def fit_dielectric_weights():
    return _fit(DIELECTRIC_POLES, 1.0)


# Ladder construction

def _segment_sections(segment):
    count = max(2, round(segment.delay / SECTION_DELAY))
    return count + count % 2


def build_ladder(name, segments, loss_scale=1.0, inductive_coupling=0.0, lines=1):
    counts = [_segment_sections(segment) for segment in segments]
    total = sum(counts)
    if total % 2:
        raise ValueError("ladder needs an even number of sections")
    skin_weights = fit_skin_weights()
    dielectric_weights = fit_dielectric_weights()
    omega = 2 * math.pi * CHECK_FREQUENCY

    inductance = np.zeros(total)
    resistance = np.zeros(total)
    skin_resistance = np.zeros(total)
    skin_inductance = np.zeros(total)
    coupling = np.zeros(total)
    capacitance = np.zeros(total + 1)
    mutual = np.zeros(total + 1)
    dielectric = []

    # Branch index from the distance to the nearer end keeps the ladder mirror-symmetric
    order = [min(s, total - 1 - s) for s in range(total)]

    start = 0
    for segment, count in zip(segments, counts):
        indices = range(start, start + count)
        skin_total = loss_scale * segment.skin_ohm_per_ns * segment.delay * 1e9
        g_total = omega * (segment.delay / Z0) * segment.tan_delta
        skin_pole = [order[s] % len(SKIN_POLES) for s in indices]
        dielectric_pole = [order[s] % len(DIELECTRIC_POLES) for s in indices]

        skin_r = skin_total * skin_weights
        skin_l = skin_r / (2 * math.pi * np.asarray(SKIN_POLES))
        conductance = g_total * dielectric_weights
        loss_c = conductance / (2 * math.pi * np.asarray(DIELECTRIC_POLES))

        # Match 50 ohm and the delay at the check frequency, where the branches add some L and C
        ratio_skin = CHECK_FREQUENCY / np.asarray(SKIN_POLES)
        extra_l = np.sum(skin_l / (1 + ratio_skin**2))
        ratio_dielectric = CHECK_FREQUENCY / np.asarray(DIELECTRIC_POLES)
        extra_c = np.sum(loss_c / (1 + ratio_dielectric**2))
        section_l = (Z0 * segment.delay - extra_l) / count
        section_c = (segment.delay / Z0 - extra_c) / count
        if section_l <= 0 or section_c <= 0:
            raise ValueError(f"{segment.name}: loss too high for its delay")

        for local, s in enumerate(indices):
            p = skin_pole[local]
            q = dielectric_pole[local]
            share_p = count / skin_pole.count(p)
            share_q = count / dielectric_pole.count(q)
            inductance[s] = section_l
            if p == 0:
                resistance[s] = segment.dc_resistance / skin_pole.count(0)
            skin_resistance[s] = skin_r[p] * share_p / count
            skin_inductance[s] = skin_l[p] * share_p / count
            capacitance[s] += section_c / 2
            capacitance[s + 1] += section_c / 2
            if segment.coupled and lines > 1:
                coupling[s] = inductive_coupling
                mutual[s] += CAPACITIVE_SHARE * inductive_coupling * section_c / 2
                mutual[s + 1] += CAPACITIVE_SHARE * inductive_coupling * section_c / 2
            node = s + 1 if s < total // 2 else s
            g = conductance[q] * share_q / count
            dielectric.append((node, 1 / g, loss_c[q] * share_q / count))
        start += count

    capacitance[0] += PAD_CAPACITANCE
    capacitance[-1] += PAD_CAPACITANCE
    delay = sum(segment.delay for segment in segments)
    ladder = Ladder(name, lines, inductance, resistance, skin_resistance, skin_inductance,
                    coupling, capacitance, mutual, dielectric, delay)
    return ladder.rounded()


# ABCD model

def _neighbours(lines):
    return [(i, i + 1) for i in range(lines - 1)]


def _element_matrices(ladder, freq):
    omega = 2j * math.pi * np.asarray(freq, dtype=float)
    n = ladder.lines
    series = []
    for s in range(ladder.sections):
        branch = (ladder.skin_resistance[s] * omega * ladder.skin_inductance[s]
                  / (ladder.skin_resistance[s] + omega * ladder.skin_inductance[s]))
        self_z = omega * ladder.inductance[s] + ladder.resistance[s] + branch
        z = np.zeros((len(omega), n, n), complex)
        for i in range(n):
            z[:, i, i] = self_z
        for i, j in _neighbours(n):
            mutual_z = omega * ladder.coupling[s] * ladder.inductance[s]
            z[:, i, j] = mutual_z
            z[:, j, i] = mutual_z
        series.append(z)

    loss = np.zeros((ladder.sections + 1, len(omega)), complex)
    for node, r, c in ladder.dielectric:
        loss[node] += omega * c / (1 + omega * r * c)
    shunt = []
    for j in range(ladder.sections + 1):
        y = np.zeros((len(omega), n, n), complex)
        for i in range(n):
            y[:, i, i] = omega * ladder.capacitance[j] + loss[j]
        for i, k in _neighbours(n):
            y[:, i, k] = -omega * ladder.mutual[j]
            y[:, k, i] = -omega * ladder.mutual[j]
        shunt.append(y)
    return series, shunt


def _chain(series, shunt, reverse):
    f_count, n, _ = shunt[0].shape
    eye = np.broadcast_to(np.eye(n), (f_count, n, n))
    steps = [("y", shunt[0])]
    for z, y in zip(series, shunt[1:]):
        steps += [("z", z), ("y", y)]
    if reverse:
        steps.reverse()
    total = np.broadcast_to(np.eye(2 * n, dtype=complex), (f_count, 2 * n, 2 * n)).copy()
    for kind, value in steps:
        element = np.zeros((f_count, 2 * n, 2 * n), complex)
        element[:, :n, :n] = eye
        element[:, n:, n:] = eye
        if kind == "z":
            element[:, :n, n:] = value
        else:
            element[:, n:, :n] = value
        total = total @ element
    return total


def _terminated_columns(abcd, n):
    """Columns of S for excitation at the chain's input, every port in Z0."""
    a, b = abcd[:, :n, :n], abcd[:, :n, n:]
    c, d = abcd[:, n:, :n], abcd[:, n:, n:]
    p = a * Z0 + b
    m = p + Z0 * (c * Z0 + d)
    m_inv = np.linalg.inv(m)
    reflected = 2 * p @ m_inv - np.eye(n)
    through = 2 * Z0 * m_inv
    return reflected, through


def s_matrix(ladder, freq):
    """S of the ladder with ports ordered near lines then far lines, all in Z0."""
    series, shunt = _element_matrices(ladder, freq)
    n = ladder.lines
    forward = _chain(series, shunt, reverse=False)
    backward = _chain(series, shunt, reverse=True)
    s11, s21 = _terminated_columns(forward, n)
    s22, s12 = _terminated_columns(backward, n)
    s = np.zeros((len(np.atleast_1d(freq)), 2 * n, 2 * n), complex)
    s[:, :n, :n] = s11
    s[:, n:, :n] = s21
    s[:, n:, n:] = s22
    s[:, :n, n:] = s12
    return s


def network(ladder, freq):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                        s=s_matrix(ladder, freq), z0=Z0, name=ladder.name)


def insertion_loss_db(ladder, freq=CHECK_FREQUENCY):
    s = s_matrix(ladder, np.atleast_1d(freq))
    victim = ladder.lines // 2
    return -20 * np.log10(np.abs(s[:, ladder.lines + victim, victim]))


def fext_db(ladder, freq=CHECK_FREQUENCY):
    """Far-end crosstalk from line a (near) into the victim (far)."""
    if ladder.lines != 3:
        raise ValueError("crosstalk needs the three-line ladder")
    s = s_matrix(ladder, np.atleast_1d(freq))
    return 20 * np.log10(np.abs(s[:, 4, 0]))


# Time domain

def trapezoid_spectrum(freq, width, edge, start=0.0):
    """Spectrum of a unit pulse with linear 0-100 % edges, width between its 50 % points."""
    freq = np.asarray(freq, dtype=float)
    if width < edge or edge <= 0:
        raise ValueError("pulse must be wider than its edges")
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def response_from_s21(freq, s21, width, edge, start=0.0, step=1e-12):
    """Far-end voltage for a 1 V source pulse behind Z0, by inverse FFT of S21."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 8:
        raise ValueError("S21 and its frequencies must be matching vectors")
    spacing = np.diff(freq)
    if freq[0] != 0 or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("S21 must be on a uniform grid from 0 Hz")
    if not np.all(np.isfinite(s21)):
        raise ValueError("S21 is not finite")
    points = int(round(1 / (spacing[0] * step)))
    if points < 2 * len(freq):
        raise ValueError("time step too coarse for the frequency range")
    spectrum = 0.5 * s21 * trapezoid_spectrum(freq, width, edge, start)
    wave = np.fft.irfft(spectrum, points) / step
    return np.arange(points) * step, wave


# Design

def _design():
    """Skin loss is scaled to the loss target; the dielectric keeps its loss tangent."""
    segments = (PACKAGE, BOARD, PACKAGE)

    def loss_error(scale):
        return insertion_loss_db(build_ladder("probe", segments, scale))[0] - TARGET_LOSS_DB

    scale = brentq(loss_error, 0.1, 5.0, xtol=1e-6)
    short = build_ladder("channel_8db", segments, scale)

    def long_segments(stretch):
        board = dataclasses.replace(BOARD, delay=BOARD.delay * stretch)
        return (PACKAGE, board, PACKAGE)

    def long_error(stretch):
        ladder = build_ladder("probe", long_segments(stretch), scale)
        return insertion_loss_db(ladder)[0] - TARGET_LOSS_LONG_DB

    stretch = brentq(long_error, 1.0, 3.0, xtol=1e-6)
    long = build_ladder("channel_10db", long_segments(stretch), scale)

    def fext_error(k):
        ladder = build_ladder("probe", segments, scale, k, lines=3)
        return fext_db(ladder)[0] - TARGET_FEXT_DB

    k = brentq(fext_error, 0.005, 0.4, xtol=1e-7)
    coupled = build_ladder("channel_8db_coupled", segments, scale, k, lines=3)
    long_coupled = build_ladder("channel_10db_coupled", long_segments(stretch), scale, k, lines=3)
    return {ladder.name: ladder for ladder in (short, coupled, long, long_coupled)}


_DESIGN = None


def design():
    global _DESIGN
    if _DESIGN is None:
        _DESIGN = _design()
    return _DESIGN


# Netlist

def _value(x):
    return f"{x:.6g}"


def subckt_text(ladder):
    tags = ["a", "v", "b"] if ladder.lines == 3 else [""]
    n = ladder.sections

    def node(tag, j):
        if j == 0:
            return f"near_{tag}" if tag else "near"
        if j == n:
            return f"far_{tag}" if tag else "far"
        return f"n{tag}{j}"

    ports = ([node(t, 0) for t in tags] + [node(t, n) for t in tags])
    lines = [
        f"* {ladder.name}: package, board and package at {Z0:g} ohm, "
        f"{ladder.delay * 1e12:.0f} ps, {n} sections",
        "* Written by model/channel.py, do not edit",
        f".subckt {ladder.name} {' '.join(ports)}",
    ]
    neighbours = [(tags[i], tags[j]) for i, j in _neighbours(ladder.lines)]
    edges = {t: sum(t in pair for pair in neighbours) for t in tags}

    for tag in tags:
        lines.append(f"* line {tag}" if tag else "* line")
        for s in range(n):
            left, right = node(tag, s), node(tag, s + 1)
            a = b = f"l{tag}{s}"
            lines.append(f"L{tag}{s} {left} {a} {_value(ladder.inductance[s])}")
            if ladder.resistance[s]:
                b = f"r{tag}{s}"
                lines.append(f"R{tag}{s} {a} {b} {_value(ladder.resistance[s])}")
            lines.append(f"Rs{tag}{s} {b} {right} {_value(ladder.skin_resistance[s])}")
            lines.append(f"Ls{tag}{s} {b} {right} {_value(ladder.skin_inductance[s])}")
        for j in range(n + 1):
            ground = ladder.capacitance[j] - edges[tag] * ladder.mutual[j]
            lines.append(f"C{tag}{j} {node(tag, j)} 0 {_value(ground)}")
        for index, (j, r, c) in enumerate(ladder.dielectric):
            inner = f"d{tag}{index}"
            lines.append(f"Rd{tag}{index} {node(tag, j)} {inner} {_value(r)}")
            lines.append(f"Cd{tag}{index} {inner} 0 {_value(c)}")

    # The outer lines do not couple. A zero K completes each inductive system, without which
    # ngspice warns once for every section.
    if ladder.lines == 3:
        lines.append("* no coupling a-b")
        for s in range(n):
            if ladder.coupling[s]:
                lines.append(f"Kab{s} La{s} Lb{s} 0")

    for first, second in neighbours:
        lines.append(f"* coupling {first}-{second}")
        for s in range(n):
            if ladder.coupling[s]:
                lines.append(f"K{first}{second}{s} L{first}{s} L{second}{s} "
                             f"{_value(ladder.coupling[s])}")
        for j in range(n + 1):
            if ladder.mutual[j]:
                lines.append(f"Cm{first}{second}{j} {node(first, j)} {node(second, j)} "
                             f"{_value(ladder.mutual[j])}")
    lines.append(f".ends {ladder.name}")
    return "\n".join(lines) + "\n"


def write_netlists(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, ladder in design().items():
        (folder / f"{name}.spice").write_text(subckt_text(ladder))


# Plot

def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ladders = design()
    freq = np.linspace(10e6, 12e9, 400)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    for name, label in (("channel_8db", "8 dB channel"), ("channel_10db", "10 dB channel")):
        axis.plot(freq / 1e9, network(ladders[name], freq).s_db[:, 1, 0], label=label)
    coupled = network(ladders["channel_8db_coupled"], freq)
    axis.plot(freq / 1e9, coupled.s_db[:, 4, 0], label="FEXT, one neighbour (8 dB)")
    axis.axvline(CHECK_FREQUENCY / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_xlim(0, 12)
    axis.set_ylim(-50, 2)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def summary():
    ladders = design()
    rows = []
    for name, ladder in ladders.items():
        row = f"{name}: {ladder.sections} sections, {ladder.delay * 1e12:.1f} ps, "
        row += f"loss {insertion_loss_db(ladder)[0]:.3f} dB"
        if ladder.lines == 3:
            row += f", fext {fext_db(ladder)[0]:.3f} dB, k {ladder.coupling.max():.4g}"
        rows.append(row)
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the bench channel's subcircuits.")
    parser.add_argument("--out", help="folder for the subcircuits")
    parser.add_argument("--plot", help="PNG of loss and crosstalk")
    args = parser.parse_args(argv)
    if not args.out and not args.plot:
        args.out = "build/channel"
    if args.out:
        write_netlists(args.out)
    if args.plot:
        plot(args.plot)
    print(summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
