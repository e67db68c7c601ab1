"""The comparator's inertia: whether and when its output answers a short excursion.

    x = clip(input - trip, -clip_low, clip_high)
    r(t) = zero_ratio * x + (1 - zero_ratio) * x through 1 / (1 + j w tau)
    t_rise = t(r climbs past +threshold_rise) + delay_rise
    t_fall = t(r drops past -threshold_fall) + delay_fall
"""

import math

import numpy as np
from scipy.signal import lfilter

from model.blocks import ModelError


def response(overdrive_mv, step_ps, rule):
    """The law's response (mV) to an overdrive (input less trip point, mV) sampled every step_ps.

    The overdrive is clipped where the first stage saturates and passed through one pole of
    time constant tau, settled at its first value, and a zero at zero_ratio times tau when the
    law has one: response = r * clipped + (1 - r) * lowpass(clipped), whose gain at high
    frequency is r, so r above 1 is the peaking of the comparator's second pair. Out rises
    when the response climbs past +threshold_rise and falls when it drops past
    -threshold_fall; each edge follows that crossing by delay_* to mid-rail and by leave_* to
    10 % of vdd off its rail.
    """
    overdrive = np.asarray(overdrive_mv, dtype=float)
    if overdrive.ndim != 1 or overdrive.size < 2 or not np.all(np.isfinite(overdrive)):
        raise ModelError("the overdrive must be a finite waveform of at least two samples")
    if not step_ps > 0:
        raise ModelError(f"the time step must be positive, not {step_ps}")
    clipped = np.clip(overdrive, -rule["clip_low_mv"], rule["clip_high_mv"])
    decay = math.exp(-step_ps / rule["tau_ps"])
    result, _ = lfilter([1 - decay], [1, -decay], clipped, zi=[decay * clipped[0]])
    ratio = rule.get("zero_ratio", 0.0)
    return ratio * clipped + (1 - ratio) * result if ratio else result


def entries(level_mv, threshold_mv, sign):
    """Fractional sample indices at which sign * level climbs past threshold."""
    level = sign * np.asarray(level_mv, dtype=float)
    index = np.flatnonzero((level[1:] > threshold_mv) & (level[:-1] <= threshold_mv))
    return index + (threshold_mv - level[index]) / (level[index + 1] - level[index])


def moves(overdrive_mv, step_ps, rule, rising):
    """Instant (ps from the first sample) at which out reaches mid-rail on a rising or falling
    edge, or None when the law says it never moves."""
    sign, sense = (1, "rise") if rising else (-1, "fall")
    found = entries(response(overdrive_mv, step_ps, rule), rule[f"threshold_{sense}_mv"], sign)
    if found.size == 0:
        return None
    return found[0] * step_ps + rule[f"delay_{sense}_ps"]
