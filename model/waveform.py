"""Pin and strobe waveforms of a read burst at rx, from open-drain drivers through the channel.

    i = g v_near,  v_near = vddq - Z i     solved as i = g (vddq - (Z - Z0) i) / (1 + g Z0)
    v_pad = vddq - Z_far i
    v_rx = vddq - rx share * (vddq - v_pad)
    strobe_cmp = strobe_rx delayed by the strobe route, through 1 / (1 + j w lowpass)
    A = pin - strobe_t_cmp,  B = pin - strobe_c_cmp,  pin = eq(dq_rx) (see front_end)
"""

import dataclasses

import numpy as np

from model import burst, channel, front_end, pulse
from model.blocks import DATA_DRIVER_OHM, STROBE_DRIVER_OHM, UI_PS, ModelError, rx_factor

# Burst framing of the lane bench: 0.8 ns of idle rounds to 6 UI, 6 UI of static postamble
IDLE_BEFORE_UI = 6
STATIC_POSTAMBLE_UI = 6
TAIL_PS = 800.0
OPEN_DRAIN_ITERATIONS = 60
OPEN_DRAIN_TOLERANCE_A = 1e-9
OPEN_DRAIN_SETTLE_PS = 8000.0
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
    """Driver controls per UI (1 pulls low) of the victim, its two neighbours and the strobes.

    neighbours maps a neighbour's pin to a seed of its random data or to its own data bits.
    """
    data = burst.prbs7(burst.DATA_BITS) if data is None else np.asarray(data)
    victim = burst.read_burst(data, IDLE_BEFORE_UI, STATIC_POSTAMBLE_UI, 0)
    controls = {"dq1": victim.ctl("dq"), "st": victim.ctl("strobe_t"), "sc": victim.ctl("strobe_c")}
    neighbours = NEIGHBOURS if neighbours is None else neighbours
    for pin, source in neighbours.items():
        if np.ndim(source) == 0:
            bits = burst.neighbour_data(source, len(data))
        else:
            bits = np.asarray(source)
            if bits.shape != np.shape(data):
                raise ModelError(f"{pin} carries {bits.size} bits against the victim's {len(data)}")
        other = burst.read_burst(bits, IDLE_BEFORE_UI, STATIC_POSTAMBLE_UI, 0)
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


def conductance(control, points, step_ps, driver_ohm):
    """An open-drain driver's conductance (S) on the grid: each change of its control ramps
    over 25 ps from its UI boundary."""
    corners = burst.pwl_points(control, UI_PS, pulse.EDGE_PS)
    time = np.arange(points) * step_ps
    return np.interp(time, [at for at, _ in corners], [level for _, level in corners]) / driver_ohm


def open_drain(name, load_ohm, vddq, conductances, points, step_ps, observe=(), extras=None):
    """Far-end voltages of a channel whose near ends are open-drain pull-downs.

    conductances maps line tags to conductance waveforms (a line missing is never driven).
    Each driver draws i = g v_near, and v_near = vddq - Z i with Z the near ends'
    transimpedances while every driver is off. The currents are found by iteration on
    i = g (vddq - (Z - Z0) i) / (1 + g Z0); Z - Z0 holds only the pad and the reflections, so
    it settles in a few passes, and one that has not settled within the count fails. Returns {tag: far-end volts} for the tags in observe, each also with every extra in
    extras ({label: {"delay_ps", "lowpass_ps"}}) as {(tag, label): volts}.
    """
    extras = extras or {}
    _, lines = pulse.s_parameters(name)
    tags = ["v"] if lines == 1 else ["a", "v", "b"]
    if any(tag not in tags for tag in [*conductances, *observe]):
        raise ModelError(f"{name} has no line among {sorted({*conductances, *observe})}")
    driven = list(conductances)
    size = pulse.period_points(step_ps)
    # a response still ringing when the period wraps would land on the burst's start
    if size < points + int(round(OPEN_DRAIN_SETTLE_PS / step_ps)):
        raise ModelError("the burst is too long for the frequency grid's period")
    near, far = {}, {}
    for source in driven:
        ports = pulse.port_transimpedances(name, load_ohm, source)
        for target in driven:
            near[target, source] = pulse.kernel_spectrum(ports[:, tags.index(target)], step_ps)
        for target in observe:
            transfer = ports[:, lines + tags.index(target)]
            far[target, None, source] = pulse.kernel_spectrum(transfer, step_ps)
            for label, extra in extras.items():
                far[target, label, source] = pulse.kernel_spectrum(transfer, step_ps, **extra)

    z0 = channel.Z0
    current = {tag: conductances[tag] * vddq / (1 + conductances[tag] * z0) for tag in driven}
    for _ in range(OPEN_DRAIN_ITERATIONS):
        spectra = {tag: np.fft.rfft(current[tag], size) for tag in driven}
        updated = {}
        for target in driven:
            drop = np.fft.irfft(sum(near[target, source] * spectra[source] for source in driven), size)[:points]
            gain = conductances[target]
            updated[target] = gain * (vddq - drop + z0 * current[target]) / (1 + gain * z0)
        change = max(float(np.max(np.abs(updated[tag] - current[tag]))) for tag in driven)
        current = updated
        if change < OPEN_DRAIN_TOLERANCE_A:
            break
    else:
        raise ModelError(f"the open-drain drivers on {name} did not settle")

    spectra = {tag: np.fft.rfft(current[tag], size) for tag in driven}
    found = {}
    for target in observe:
        for label in [None, *extras]:
            drop = np.fft.irfft(sum(far[target, label, source] * spectra[source] for source in driven), size)
            found[target if label is None else (target, label)] = vddq - drop[:points]
    return found


def waves(params, loss_db=8, pattern=None, step_ps=pulse.STEP_PS):
    pattern = lane_pattern() if pattern is None else pattern
    names = pulse.channel_names(loss_db)
    vddq = params["vdd"]
    comparator = params["comparator"]
    points = int(round((len(pattern.controls["dq1"]) * UI_PS + TAIL_PS) / step_ps)) + 1
    time = np.arange(points) * step_ps

    # DQ at the pad: the victim between its two neighbours, every one an open-drain driver
    drivers = {line: conductance(pattern.controls[pin], points, step_ps, DATA_DRIVER_OHM)
               for pin, line in (("dq0", "a"), ("dq1", "v"), ("dq2", "b")) if pin in pattern.controls}
    dq_pad = open_drain(names["coupled"], params["termination_ohm"], vddq, drivers, points, step_ps,
                        observe=["v"])["v"]

    # Strobes at the pad and at the comparators' strobe pins; strobe_t reaches the victim's
    # tap over a shorter route than strobe_c
    strobe = {}
    for pin, tag in (("st", "t"), ("sc", "c")):
        route = comparator.get(f"strobe_route_{tag}_ps", comparator["strobe_route_ps"])
        if isinstance(route, bool) or not isinstance(route, (int, float)) or not 0 <= route < UI_PS:
            raise ModelError(f"comparator.strobe_route_{tag}_ps must be a delay within a UI, not {route!r}")
        pin_extra = {"cmp": {"delay_ps": route, "lowpass_ps": comparator["lowpass_ps"]}}
        driver = {"v": conductance(pattern.controls[pin], points, step_ps, STROBE_DRIVER_OHM)}
        found = open_drain(names["single"], params["termination_strobe_ohm"], vddq, driver, points, step_ps,
                           observe=["v"], extras=pin_extra)
        strobe[pin], strobe[pin + "_cmp"] = found["v"], found["v", "cmp"]

    # rx sits behind the series resistor, so it sees a share of the pad's swing
    data_rx = rx_factor(params)
    strobe_rx = rx_factor(params, strobe=True)

    def behind(pad, share):
        return vddq - share * (vddq - pad)

    return Waves(
        time_ps=time, vddq=vddq, dq_pad=dq_pad, dq_rx=behind(dq_pad, data_rx),
        strobe_t_pad=strobe["st"], strobe_c_pad=strobe["sc"],
        strobe_t_rx=behind(strobe["st"], strobe_rx), strobe_c_rx=behind(strobe["sc"], strobe_rx),
        strobe_t_cmp=behind(strobe["st_cmp"], strobe_rx), strobe_c_cmp=behind(strobe["sc_cmp"], strobe_rx),
        pattern=pattern, loss_db=loss_db)


def comparator_inputs(wave, skew_ps=0.0, equaliser=None):
    """Pin less strobe in mV of comparators A (strobe_t) and B (strobe_c); skew delays the pin.

    With an equaliser code entry the pin is dq_rx through that code's transfer. The strobes
    are never equalised.
    """
    pin = wave.dq_rx
    if equaliser is not None:
        pin = front_end.equalise(wave.time_ps, pin, equaliser, wave.vddq)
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

