"""Terminated channel responses: pulses and edges from the channel generator's S matrices.

    v_port(f) = (I + S) a,  (I - Gamma S) a = incident,  Gamma = (R - Z0) / (R + Z0) at each end
    edge(t) = cumsum IFFT{ T(f) sinc(f t_edge) e^(-j pi f t_edge) }   0 to 1 V over t_edge
    pulse(t) = edge(t - start) - edge(t - start - width)
"""

import functools

import numpy as np

from model import channel
from model.blocks import ModelError

FREQ_STEP_HZ = 25e6
FREQ_POINTS = 1601
STEP_PS = 0.5
EDGE_PS = 25.0
LINES = {"a": 0, "v": 1, "b": 2}

CHANNELS = {8: ("channel_8db", "channel_8db_coupled"), 10: ("channel_10db", "channel_10db_coupled")}


def channel_names(loss_db):
    if loss_db not in CHANNELS:
        raise ModelError(f"no {loss_db} dB channel; there are {sorted(CHANNELS)}")
    single, coupled = CHANNELS[loss_db]
    return {"single": single, "coupled": coupled}


def frequencies():
    return np.arange(FREQ_POINTS) * FREQ_STEP_HZ


@functools.lru_cache(maxsize=None)
def s_parameters(name):
    ladders = channel.design()
    if name not in ladders:
        raise ModelError(f"unknown channel {name}")
    ladder = ladders[name]
    return channel.network(ladder, frequencies()).s, ladder.lines


def _line(name, lines, tag):
    if tag is None:
        return lines // 2
    if lines == 1:
        if tag not in (0, "v"):
            raise ModelError(f"{name} has one line")
        return 0
    index = LINES.get(tag, tag)
    if index not in (0, 1, 2):
        raise ModelError(f"line {tag!r} is not a, v or b")
    return index


def port_voltages(name, source_ohm, load_ohm, drive=None):
    """Voltages at every port (near lines, then far lines) for a 1 V source on one near line.

    Every near end sits behind source_ohm and every far end on load_ohm to AC ground. Waves are
    referred to Z0, so the DC point, where the ladder's Z matrix does not exist, is regular.
    """
    s, lines = s_parameters(name)
    source_ohm, load_ohm = float(source_ohm), float(load_ohm)
    if not (np.isfinite(source_ohm) and np.isfinite(load_ohm)) or source_ohm < 0 or load_ohm <= 0:
        raise ModelError(f"terminations must be finite and positive ({source_ohm}, {load_ohm})")
    z0 = channel.Z0
    drive = _line(name, lines, drive)
    reflection = np.array([(source_ohm - z0) / (source_ohm + z0)] * lines
                          + [(load_ohm - z0) / (load_ohm + z0)] * lines)
    incident = np.zeros(2 * lines)
    incident[drive] = z0 / (z0 + source_ohm)
    eye = np.eye(2 * lines)
    system = eye[None] - reflection[None, :, None] * s
    waves = np.linalg.solve(system, np.broadcast_to(incident, (len(s), 2 * lines))[..., None])
    return ((eye[None] + s) @ waves)[..., 0]


def port_transimpedances(name, load_ohm, drive=None):
    """Voltages at every port (near lines, then far lines) per ampere into one near line, with
    every near end open and every far end on load_ohm to AC ground: an open-drain driver that
    is off."""
    s, lines = s_parameters(name)
    load_ohm = float(load_ohm)
    if not np.isfinite(load_ohm) or load_ohm <= 0:
        raise ModelError(f"the load must be finite and positive ({load_ohm})")
    z0 = channel.Z0
    drive = _line(name, lines, drive)
    reflection = np.array([1.0] * lines + [(load_ohm - z0) / (load_ohm + z0)] * lines)
    incident = np.zeros(2 * lines)
    incident[drive] = z0
    eye = np.eye(2 * lines)
    system = eye[None] - reflection[None, :, None] * s
    waves = np.linalg.solve(system, np.broadcast_to(incident, (len(s), 2 * lines))[..., None])
    return ((eye[None] + s) @ waves)[..., 0]


def period_points(step_ps=STEP_PS):
    """Samples in one period of the frequency grid (its inverse step) at step_ps."""
    total = int(round(1e12 / (FREQ_STEP_HZ * step_ps)))
    if step_ps <= 0 or total < 2 * FREQ_POINTS:
        raise ModelError(f"step of {step_ps} ps is too coarse for the frequency grid")
    return total


def kernel_spectrum(transfer, step_ps=STEP_PS, delay_ps=0.0, lowpass_ps=0.0):
    """rfft over one period of the samples whose circular convolution with an input sampled every
    step_ps gives the response, the input taken as linear between its samples. The band above
    the grid is empty, so the samples ring a little before time zero; a circular convolution
    keeps that part. Optional extras as in edge_response."""
    transfer = np.asarray(transfer, dtype=complex)
    freq = frequencies()
    if transfer.shape != freq.shape or not np.all(np.isfinite(transfer)):
        raise ModelError("transfer function must be finite on the model's frequency grid")
    if lowpass_ps < 0:
        raise ModelError("the low-pass must not be negative")
    total = period_points(step_ps)
    step = step_ps * 1e-12
    omega = 2j * np.pi * freq
    spectrum = np.zeros(total // 2 + 1, dtype=complex)
    spectrum[:freq.size] = transfer * np.sinc(freq * step) * np.exp(-omega * (step / 2 + delay_ps * 1e-12))
    if lowpass_ps:
        spectrum[:freq.size] /= 1 + omega * lowpass_ps * 1e-12
    return spectrum


def far_transfer(name, source_ohm, load_ohm, drive=None, observe=None):
    _, lines = s_parameters(name)
    observe = _line(name, lines, observe)
    return port_voltages(name, source_ohm, load_ohm, drive)[:, lines + observe]


def edge_response(transfer, edge_ps=EDGE_PS, step_ps=STEP_PS, points=None, delay_ps=0.0,
                  lowpass_ps=0.0):
    """Response on a uniform grid from t = 0 to a source that ramps 0 to 1 V over edge_ps.

    Optional extras in the same transform: a pure delay and a first-order low-pass.
    """
    transfer = np.asarray(transfer, dtype=complex)
    freq = frequencies()
    if transfer.shape != freq.shape or not np.all(np.isfinite(transfer)):
        raise ModelError("transfer function must be finite on the model's frequency grid")
    if edge_ps <= 0 or step_ps <= 0 or lowpass_ps < 0:
        raise ModelError("edge and step must be positive, the low-pass not negative")
    total = int(round(1e12 / (FREQ_STEP_HZ * step_ps)))
    if total < 2 * FREQ_POINTS:
        raise ModelError(f"step of {step_ps} ps is too coarse for the frequency grid")
    edge = edge_ps * 1e-12
    spectrum = transfer * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * edge)
    omega = 2j * np.pi * freq
    if delay_ps:
        spectrum = spectrum * np.exp(-omega * delay_ps * 1e-12)
    if lowpass_ps:
        spectrum = spectrum / (1 + omega * lowpass_ps * 1e-12)
    # The box is the edge's derivative, so the running sum of its response is the edge response
    response = np.cumsum(np.fft.irfft(spectrum, total))
    return response if points is None else response[:points]


def shifted(time_ps, wave, by_ps):
    """wave delayed by by_ps on its own grid, holding its first value before the shift."""
    return np.interp(time_ps - by_ps, time_ps, wave, left=wave[0])


def pulse(name, source_ohm, load_ohm, width_ps=125.0, edge_ps=EDGE_PS, start_ps=0.0,
          step_ps=STEP_PS, stop_ps=4000.0, drive=None, observe=None, series_ohm=None):
    """Far-end voltage of a 1 V source pulse behind source_ohm into load_ohm.

    The pulse has linear 0-100 % edges and width_ps between its 50 % points, as
    model.channel.trapezoid_spectrum. With series_ohm the voltage is the one at rx, behind that
    part of the load. Returns time (ps) and volts.
    """
    if width_ps < edge_ps:
        raise ModelError("pulse must be wider than its edges")
    share = 1.0
    if series_ohm is not None:
        if not 0 <= series_ohm < load_ohm:
            raise ModelError("series_ohm must lie within 0 and the load")
        share = (load_ohm - series_ohm) / load_ohm
    points = int(round(stop_ps / step_ps)) + 1
    time = np.arange(points) * step_ps
    edge = edge_response(far_transfer(name, source_ohm, load_ohm, drive, observe), edge_ps,
                         step_ps, points)
    wave = shifted(time, edge, start_ps) - shifted(time, edge, start_ps + width_ps)
    return time, share * wave


def static_level(name, source_ohm, load_ohm, drive=None, observe=None):
    """Far-end DC voltage per volt of source."""
    return float(far_transfer(name, source_ohm, load_ohm, drive, observe)[0].real)


def check_against_s21(name="channel_8db", width_ps=125.0, edge_ps=EDGE_PS, start_ps=50.0,
                      stop_ps=4000.0):
    """Largest difference of the model's Z0 pulse from the inverse FFT of S21, % of its peak."""
    s, lines = s_parameters(name)
    victim = lines // 2
    reference_time, reference = channel.response_from_s21(
        frequencies(), s[:, lines + victim, victim], width_ps * 1e-12, edge_ps * 1e-12,
        start_ps * 1e-12)
    time, wave = pulse(name, channel.Z0, channel.Z0, width_ps, edge_ps, start_ps, stop_ps=stop_ps)
    keep = reference_time * 1e12 <= stop_ps
    model = np.interp(reference_time[keep] * 1e12, time, wave)
    peak = np.max(np.abs(reference[keep]))
    if not peak > 0:
        raise ModelError("reference pulse is empty")
    return float(100 * np.max(np.abs(model - reference[keep])) / peak)
