"""Pin and strobe waveforms of a read burst at rx, by superposition of edge responses."""

import dataclasses

import numpy as np
from scipy.signal import fftconvolve

from model import burst, pulse
from model.blocks import DATA_DRIVER_OHM, STROBE_DRIVER_OHM, UI_PS, ModelError, rx_factor

# Burst framing of the lane bench: 0.8 ns of idle rounds to 6 UI, 6 UI of static postamble
IDLE_BEFORE_UI = 6
STATIC_POSTAMBLE_UI = 6
TAIL_PS = 800.0
NEIGHBOURS = {"dq0": burst.NEIGHBOUR_SEEDS[0], "dq2": burst.NEIGHBOUR_SEEDS[1]}


@dataclasses.dataclass(frozen=True)
class Pattern:
    controls: dict
    data: np.ndarray
    fields: dict

    @property
    def first_toggle(self):
        return self.fields["toggling_preamble"][0]

    @property
    def stream(self):
        """Bits from the first toggling-preamble bit: the preamble's ones, then the data."""
        return np.concatenate([np.ones(burst.TOGGLING_PREAMBLE, dtype=np.int8), self.data])

    @property
    def crossing_count(self):
        return burst.TOGGLING_PREAMBLE + len(self.data) + burst.TOGGLING_POSTAMBLE


def lane_pattern(data=None, neighbours=None):
    """Driver controls per UI (1 pulls low) of the victim, its two neighbours and the strobes."""
    data = burst.prbs7(burst.DATA_BITS) if data is None else np.asarray(data)
    victim = burst.read_burst(data, IDLE_BEFORE_UI, STATIC_POSTAMBLE_UI, 0)
    controls = {"dq1": victim.ctl("dq"), "st": victim.ctl("strobe_t"), "sc": victim.ctl("strobe_c")}
    neighbours = NEIGHBOURS if neighbours is None else neighbours
    for pin, seed in neighbours.items():
        other = burst.read_burst(burst.neighbour_data(seed, len(data)), IDLE_BEFORE_UI,
                                 STATIC_POSTAMBLE_UI, 0)
        controls[pin] = other.ctl("dq")
    return Pattern(controls, victim.dq[slice(*victim.fields["data"])].copy(), victim.fields)


@dataclasses.dataclass(frozen=True)
class Waves:
    """Volts on a uniform grid in ps; *_cmp are the strobes at the comparators' own strobe pins."""

    time_ps: np.ndarray
    vddq: float
    dq_pad: np.ndarray
    dq_rx: np.ndarray
    strobe_t_pad: np.ndarray
    strobe_c_pad: np.ndarray
    strobe_t_rx: np.ndarray
    strobe_c_rx: np.ndarray
    strobe_t_cmp: np.ndarray
    strobe_c_cmp: np.ndarray
    pattern: Pattern
    loss_db: int

    @property
    def step_ps(self):
        return float(self.time_ps[1] - self.time_ps[0])


def _impulses(control, points, step_ps):
    """Control steps as weights on the grid; a step starts its 25 ps edge on its UI boundary."""
    control = np.asarray(control, dtype=float)
    change = np.diff(np.concatenate([[0.0], control]))
    train = np.zeros(points)
    index = np.nonzero(change)[0]
    position = index * UI_PS / step_ps
    if np.any(position != np.round(position)):
        raise ModelError("the UI must be a whole number of grid steps")
    train[position.astype(int)] = change[index]
    return train


def _superpose(control, edge, points, step_ps):
    return fftconvolve(_impulses(control, points, step_ps), edge)[:points]


def waves(params, loss_db=8, pattern=None, step_ps=pulse.STEP_PS):
    pattern = lane_pattern() if pattern is None else pattern
    names = pulse.channel_names(loss_db)
    vddq = params["vdd"]
    comparator = params["comparator"]
    points = int(round((len(pattern.controls["dq1"]) * UI_PS + TAIL_PS) / step_ps)) + 1
    time = np.arange(points) * step_ps

    # DQ at the pad: victim and both neighbours' far-end crosstalk
    dq = np.zeros(points)
    for pin, line in (("dq1", "v"), ("dq0", "a"), ("dq2", "b")):
        if pin not in pattern.controls:
            continue
        transfer = pulse.far_transfer(names["coupled"], DATA_DRIVER_OHM, params["termination_ohm"],
                                      drive=line, observe="v")
        edge = pulse.edge_response(transfer, step_ps=step_ps, points=points)
        dq += _superpose(pattern.controls[pin], edge, points, step_ps)
    dq_pad = vddq - vddq * dq

    # Strobes at the pad and at the comparators' strobe pins
    transfer = pulse.far_transfer(names["single"], STROBE_DRIVER_OHM,
                                  params["termination_strobe_ohm"])
    plain = pulse.edge_response(transfer, step_ps=step_ps, points=points)
    filtered = pulse.edge_response(transfer, step_ps=step_ps, points=points,
                                   delay_ps=comparator["strobe_route_ps"],
                                   lowpass_ps=comparator["lowpass_ps"])
    strobe = {}
    for pin in ("st", "sc"):
        strobe[pin] = _superpose(pattern.controls[pin], plain, points, step_ps)
        strobe[pin + "_cmp"] = _superpose(pattern.controls[pin], filtered, points, step_ps)

    data_rx = rx_factor(params)
    strobe_rx = rx_factor(params, strobe=True)
    return Waves(
        time_ps=time, vddq=vddq, dq_pad=dq_pad, dq_rx=vddq - vddq * data_rx * dq,
        strobe_t_pad=vddq - vddq * strobe["st"], strobe_c_pad=vddq - vddq * strobe["sc"],
        strobe_t_rx=vddq - vddq * strobe_rx * strobe["st"],
        strobe_c_rx=vddq - vddq * strobe_rx * strobe["sc"],
        strobe_t_cmp=vddq - vddq * strobe_rx * strobe["st_cmp"],
        strobe_c_cmp=vddq - vddq * strobe_rx * strobe["sc_cmp"],
        pattern=pattern, loss_db=loss_db)


def comparator_inputs(wave, skew_ps=0.0):
    """Pin less strobe in mV of comparators A (strobe_t) and B (strobe_c); skew delays the pin."""
    pin = wave.dq_rx
    if skew_ps:
        pin = pulse.shifted(wave.time_ps, pin, skew_ps)
    return 1e3 * (pin - wave.strobe_t_cmp), 1e3 * (pin - wave.strobe_c_cmp)


def _crossings(time, value, level=0.0):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), ~above[index]


def strobe_crossings(wave):
    """Differential crossings of the strobe pair at rx, one per bit from the first toggling one.

    Crossing k must be rising for even k and fall within half a UI of its nominal place.
    """
    pattern = wave.pattern
    difference = wave.strobe_t_rx - wave.strobe_c_rx
    # Idle leaves the pair equal, so the search starts once the static preamble has arrived
    arrived = np.nonzero(difference < 0.5 * difference.min())[0]
    if difference.min() >= 0 or arrived.size == 0:
        raise ModelError("the static preamble never reaches rx")
    times, rising = _crossings(wave.time_ps, difference)
    keep = times > wave.time_ps[arrived[0]]
    times, rising = times[keep], rising[keep]
    count = pattern.crossing_count
    if len(times) < count:
        raise ModelError(f"{len(times)} strobe crossings after the static preamble, {count} expected")
    times, rising = times[:count], rising[:count]
    if not np.all(rising[0::2]) or np.any(rising[1::2]):
        raise ModelError("strobe crossings do not alternate from a rising one")
    nominal = np.arange(count) * UI_PS
    drift = times - nominal - np.median(times - nominal)
    if np.any(np.abs(drift) > UI_PS / 2):
        worst = int(np.argmax(np.abs(drift)))
        raise ModelError(f"strobe crossing {worst} lies {drift[worst]:.1f} ps off its place at rx")
    return times

