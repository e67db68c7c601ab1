"""Data equaliser between the termination's rx and both comparators' pin inputs.

    H_k(f) = a_k * prod_i (1 + j f / fz_i) * prod_m P(f; f0_m, q_m)
                 / (prod_j (1 + j f / fp_j) * prod_n P(f; f0_n, q_n))         boost code k = 0 to 3
    P(f; f0, q) = 1 + j f / (f0 q) - (f / f0)^2
    eq(t) = vddq + IFFT{ H_k(f) * FFT{ rx(t) - vddq } }

with a_k the DC gain, fz and fp real zeros and poles, and (f0, q) complex pairs of zeros and of
poles, the order of the zeros no higher than that of the poles. The strobes never pass
through it.
"""

import math
import numbers

import numpy as np
from scipy import fft, optimize

from model.blocks import ModelError

BOOST_CODES = 4
ENTRY_KEYS = ("dc_gain", "zeros_ghz", "poles_ghz", "gain_4ghz_db")

# Fit of a cell's AC response
FIT_BAND_HZ = 16e9
FIT_LOWEST_HZ = 0.1e9
FIT_POINTS_PER_TERM = 4
FIT_EVALUATIONS = 2000
# The fit may miss the response by at most 3 % of the band's largest gain at any point up to
# 16 GHz. A cell with a parasitic pole in the band needs that pole in its fit.
FIT_TOLERANCE = 0.03
ROOT_RANGE_HZ = (1e6, 1e13)

# Padding of the convolution: a taper back to the reference, then 40 time constants of the
# slowest pole, which leave e^-40 to wrap
TAPER_PS = 500.0
SETTLE_TAUS = 40
LONGEST_TRANSFORM = 1 << 24
START_TOLERANCE_V = 1e-4


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


def _frequencies(values, name):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} must be a list of frequencies in GHz, not {values!r}")
    found = [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]
    for index, value in enumerate(found):
        if value <= 0:
            raise ModelError(f"{name}[{index}] must be positive, not {value}")
    return found


def check_code(entry, name="equaliser code"):
    """One boost code's transfer, checked, with every figure as a float."""
    if not isinstance(entry, dict):
        raise ModelError(f"{name} must be a dict, not {type(entry).__name__}")
    for key in ENTRY_KEYS:
        if key not in entry:
            raise ModelError(f"{name}.{key} is missing")
    dc_gain = _number(entry["dc_gain"], f"{name}.dc_gain")
    if dc_gain <= 0:
        raise ModelError(f"{name}.dc_gain must be positive, not {dc_gain}")
    zeros = _frequencies(entry["zeros_ghz"], f"{name}.zeros_ghz")
    poles = _frequencies(entry["poles_ghz"], f"{name}.poles_ghz")
    zero_pairs = _pairs(entry.get("zero_pairs_ghz", []), f"{name}.zero_pairs_ghz")
    pole_pairs = _pairs(entry.get("pole_pairs_ghz", []), f"{name}.pole_pairs_ghz")
    if len(poles) + 2 * len(pole_pairs) < len(zeros) + 2 * len(zero_pairs):
        raise ModelError(f"{name} has zeros of order {len(zeros) + 2 * len(zero_pairs)} but poles of order "
                         f"{len(poles) + 2 * len(pole_pairs)}")
    return {"dc_gain": dc_gain, "zeros_ghz": zeros, "poles_ghz": poles, "zero_pairs_ghz": zero_pairs,
            "pole_pairs_ghz": pole_pairs, "gain_4ghz_db": _number(entry["gain_4ghz_db"], f"{name}.gain_4ghz_db")}


def _pairs(values, name):
    """Complex pairs as [f0 in GHz, q], both positive."""
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} must be a list of [f0_ghz, q] pairs, not {values!r}")
    found = []
    for index, pair in enumerate(values):
        if not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise ModelError(f"{name}[{index}] must be [f0_ghz, q], not {pair!r}")
        f0, q = (_number(value, f"{name}[{index}]") for value in pair)
        if f0 <= 0 or q <= 0:
            raise ModelError(f"{name}[{index}] must have a positive f0 and q, not {pair!r}")
        found.append([f0, q])
    return found


def _pair_factor(ratio, pair):
    f0, q = pair
    return 1 + ratio / (f0 * q) + (ratio / f0) ** 2


def check(params):
    """The block parameters' equaliser, checked: {"codes": [four code entries]}."""
    if not isinstance(params, dict) or "equaliser" not in params:
        raise ModelError("block parameter equaliser is missing")
    equaliser = params["equaliser"]
    if not isinstance(equaliser, dict) or "codes" not in equaliser:
        raise ModelError("equaliser must be a dict holding codes")
    codes = equaliser["codes"]
    if not isinstance(codes, (list, tuple)) or len(codes) != BOOST_CODES:
        count = len(codes) if isinstance(codes, (list, tuple)) else "not a list"
        raise ModelError(f"equaliser.codes must hold {BOOST_CODES} boost codes ({count})")
    return {**equaliser, "codes": [check_code(entry, f"equaliser.codes[{index}]")
                                   for index, entry in enumerate(codes)]}


def boost_code(value):
    numeric = isinstance(value, numbers.Real) and not isinstance(value, bool)
    if not numeric or not math.isfinite(value) or value != int(value) or not 0 <= value < BOOST_CODES:
        raise ModelError(f"boost code must be a whole number 0 to {BOOST_CODES - 1}, not {value!r}")
    return int(value)


def entry(params, boost):
    """The checked transfer of one boost code."""
    return check(params)["codes"][boost_code(boost)]


def transfer(code_entry, frequency_hz):
    """Complex H at each frequency (Hz)."""
    found = check_code(code_entry)
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ModelError("the frequencies must be finite")
    ratio = 1j * frequency / 1e9
    result = np.full(frequency.shape, found["dc_gain"], dtype=complex)
    for zero in found["zeros_ghz"]:
        result *= 1 + ratio / zero
    for pole in found["poles_ghz"]:
        result /= 1 + ratio / pole
    for pair in found["zero_pairs_ghz"]:
        result *= _pair_factor(ratio, pair)
    for pair in found["pole_pairs_ghz"]:
        result /= _pair_factor(ratio, pair)
    return result


def gain_db(code_entry, frequency_hz=4e9):
    return float(20 * np.log10(np.abs(transfer(code_entry, frequency_hz))))


def equalise(time_ps, wave, code_entry, reference):
    """The equalised waveform on the same uniform grid.

    Through a transfer with poles the wave must start at the reference, since the transform
    takes it as having been there before the first sample.
    """
    found = check_code(code_entry)
    time = np.asarray(time_ps, dtype=float)
    wave = np.asarray(wave, dtype=float)
    reference = _number(reference, "reference level")
    if time.ndim != 1 or wave.shape != time.shape or time.size < 2:
        raise ModelError("time and wave must be 1-D and of one length, at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ModelError("time and wave must be finite")
    steps = np.diff(time)
    step = float(steps.mean())
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ModelError("the time grid must be uniform and rising")

    difference = wave - reference
    if not found["poles_ghz"] and not found["pole_pairs_ghz"]:
        return reference + found["dc_gain"] * difference
    if abs(difference[0]) > START_TOLERANCE_V:
        raise ModelError(f"the wave starts {1e3 * difference[0]:.3f} mV off the reference level")

    # a pair's envelope decays with 2 q / (2 pi f0)
    rates = found["poles_ghz"] + [f0 / (2 * q) for f0, q in found["pole_pairs_ghz"]]
    slowest_ps = 1e3 / (2 * math.pi * min(rates))
    taper = int(math.ceil(TAPER_PS / step))
    size = fft.next_fast_len(wave.size + taper + int(math.ceil(SETTLE_TAUS * slowest_ps / step)), real=True)
    if size > LONGEST_TRANSFORM:
        raise ModelError(f"a pole at {min(rates):g} GHz is too slow for a {step:g} ps grid")

    # The padding eases the last level back to the reference instead of dropping it, because
    # the boost turns a jump at the end into ringing over the last samples
    padded = np.zeros(size)
    padded[:wave.size] = difference
    padded[wave.size:wave.size + taper] = difference[-1] * 0.5 * (1 + np.cos(np.pi * np.arange(taper) / taper))
    frequency = np.fft.rfftfreq(size, step * 1e-12)
    spectrum = np.fft.rfft(padded) * transfer(found, frequency)
    return reference + np.fft.irfft(spectrum, size)[:wave.size]


def _model(values, frequency, zeros):
    ratio = 1j * frequency[:, None]
    roots = np.exp(values[1:])
    return values[0] * (np.prod(1 + ratio / roots[None, :zeros], axis=1)
                        / np.prod(1 + ratio / roots[None, zeros:], axis=1))


def _starts(low_hz, high_hz, zeros, poles):
    """Log-spaced zeros below log-spaced poles, over the band and over its upper part."""
    count = zeros + poles
    starts = []
    for lowest in (low_hz, math.sqrt(low_hz * high_hz)):
        starts.append(np.linspace(math.log(lowest), math.log(high_hz), count + 2)[1:-1])
    return starts


def fit(frequency_hz, response, zeros, poles):
    """DC gain, real zeros and real poles (GHz, rising) of the given orders that fit a complex
    AC response, by least squares on the complex response up to 16 GHz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise ModelError("frequency and response must be 1-D and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ModelError("frequency and response must be finite")
    for value, name in ((zeros, "zero count"), (poles, "pole count")):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise ModelError(f"{name} must be a whole number, not {value!r}")
    if poles < zeros:
        raise ModelError(f"a fit needs at least as many poles as zeros ({zeros} zeros, {poles} poles)")
    if frequency.size and (frequency.min() <= 0 or np.any(np.diff(np.sort(frequency)) == 0)):
        raise ModelError("frequencies must be positive and distinct")

    band = frequency <= FIT_BAND_HZ * (1 + 1e-9)
    terms = 1 + zeros + poles
    if np.count_nonzero(band) < FIT_POINTS_PER_TERM * terms:
        raise ModelError(f"{np.count_nonzero(band)} points up to 16 GHz are too few to fit {terms} terms")
    if frequency.min() > FIT_LOWEST_HZ or frequency.max() < FIT_BAND_HZ * (1 - 1e-6):
        raise ModelError(f"the response spans {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz, "
                         f"not {FIT_LOWEST_HZ / 1e9:g} to {FIT_BAND_HZ / 1e9:g} GHz")
    frequency, response = frequency[band], response[band]
    scale = float(np.max(np.abs(response)))
    if not scale > 0:
        raise ModelError("the response is zero")

    def residual(values):
        error = (_model(values, frequency, zeros) - response) / scale
        return np.concatenate([error.real, error.imag])

    bounds = ([-np.inf] + [math.log(ROOT_RANGE_HZ[0])] * (zeros + poles),
              [np.inf] + [math.log(ROOT_RANGE_HZ[1])] * (zeros + poles))
    best = None
    for roots in _starts(max(frequency.min(), ROOT_RANGE_HZ[0]), FIT_BAND_HZ, zeros, poles):
        start = np.concatenate([[abs(response[np.argmin(frequency)])], roots])
        found = optimize.least_squares(residual, start, bounds=bounds, max_nfev=FIT_EVALUATIONS,
                                       x_scale="jac")
        if found.status > 0 and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise ModelError(f"the fit of {zeros} zeros and {poles} poles did not converge")

    worst = float(np.max(np.abs(_model(best.x, frequency, zeros) - response)) / scale)
    if worst > FIT_TOLERANCE:
        raise ModelError(f"the fit of {zeros} zeros and {poles} poles misses the response by {100 * worst:.1f} % "
                         f"of its peak up to 16 GHz (at most {100 * FIT_TOLERANCE:g} %)")
    roots = np.exp(best.x[1:]) / 1e9
    return {"dc_gain": float(best.x[0]), "zeros_ghz": sorted(float(root) for root in roots[:zeros]),
            "poles_ghz": sorted(float(root) for root in roots[zeros:])}


def _roots(coefficients, name):
    """Real roots (GHz) and complex pairs [f0_ghz, q] of a polynomial in j f / 1 GHz, rising
    powers, every root in the left half-plane."""
    roots = np.roots(np.asarray(coefficients, dtype=float)[::-1])
    real, pairs = [], []
    for root in roots:
        if root.real >= 0:
            raise ModelError(f"the fit puts a {name} in the right half-plane ({root:.3g} GHz)")
        if abs(root.imag) <= 1e-9 * abs(root):
            real.append(float(-root.real))
        elif root.imag > 0:
            f0 = float(abs(root))
            pairs.append([f0, float(f0 / (-2 * root.real))])
    return sorted(real), sorted(pairs)


def fit_rational(frequency_hz, response, zeros, poles, iterations=40):
    """DC gain, real zeros and poles and complex pairs of given total orders that fit a complex
    AC response up to 16 GHz, by Sanathanan-Koerner iteration on the rational function in
    j f / 1 GHz. It fails like fit, and also when a pole or zero lands in the right half-plane."""
    frequency = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise ModelError("frequency and response must be 1-D and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ModelError("frequency and response must be finite")
    for value, name in ((zeros, "zero order"), (poles, "pole order")):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise ModelError(f"{name} must be a whole number, not {value!r}")
    if poles < zeros:
        raise ModelError(f"a fit needs a pole order no lower than its zero order ({zeros}, {poles})")
    if frequency.size and (frequency.min() <= 0 or np.any(np.diff(np.sort(frequency)) == 0)):
        raise ModelError("frequencies must be positive and distinct")
    band = frequency <= FIT_BAND_HZ * (1 + 1e-9)
    terms = 1 + zeros + poles
    if np.count_nonzero(band) < FIT_POINTS_PER_TERM * terms:
        raise ModelError(f"{np.count_nonzero(band)} points up to 16 GHz are too few to fit {terms} terms")
    if frequency.min() > FIT_LOWEST_HZ or frequency.max() < FIT_BAND_HZ * (1 - 1e-6):
        raise ModelError(f"the response spans {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz, "
                         f"not {FIT_LOWEST_HZ / 1e9:g} to {FIT_BAND_HZ / 1e9:g} GHz")
    frequency, response = frequency[band], response[band]
    scale = float(np.max(np.abs(response)))
    if not scale > 0:
        raise ModelError("the response is zero")

    ratio = 1j * frequency / 1e9
    numerator_basis = np.vander(ratio, zeros + 1, increasing=True)
    denominator_basis = np.vander(ratio, poles + 1, increasing=True)[:, 1:]
    weight = np.ones(frequency.size)
    for _ in range(iterations):
        matrix = np.hstack([numerator_basis, -response[:, None] * denominator_basis]) / weight[:, None]
        target = response / weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(denominator[::-1], ratio))
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))) or numerator[0] <= 0:
        raise ModelError(f"the fit of order {zeros} over {poles} did not settle")
    fitted = np.polyval(numerator[::-1], ratio) / np.polyval(denominator[::-1], ratio)
    worst = float(np.max(np.abs(fitted - response)) / scale)
    if worst > FIT_TOLERANCE:
        raise ModelError(f"the fit of order {zeros} over {poles} misses the response by {100 * worst:.1f} % "
                         f"of its peak up to 16 GHz (at most {100 * FIT_TOLERANCE:g} %)")
    zero_real, zero_pairs = _roots(numerator / numerator[0], "zero")
    pole_real, pole_pairs = _roots(denominator, "pole")
    return {"dc_gain": float(numerator[0]), "zeros_ghz": zero_real, "poles_ghz": pole_real,
            "zero_pairs_ghz": zero_pairs, "pole_pairs_ghz": pole_pairs}
