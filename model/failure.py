"""Read failure probability from the differential, the sense offset and the noise.

The offset V_os follows the offset bench: it is the input difference v(dl) - v(dlb)
at which the amplifier's decision changes. A read of 1 needs v(dl) - v(dlb) > V_os
and a read of 0 needs v(dl) - v(dlb) < V_os. With dv the differential towards the
stored value (positive), the margins are therefore

    read of 1:  m1 = dv1 - V_os
    read of 0:  m0 = dv0 + V_os

so a positive mean offset helps reads of 0 and hurts reads of 1. The differential
varies from cell to cell with sigma_cell and from macro to macro with sigma_timing
(the periphery's timing), the offset from amplifier to amplifier with sigma_os, and
each read adds noise of rms sigma_noise, all Gaussian and independent.
"""

import math

import numpy as np
from scipy.special import log_ndtr, logsumexp
from scipy.stats import norm

CELLS_PER_AMPLIFIER = 32
AMPLIFIERS = 8
OFFSET_POINTS = 20001
OFFSET_SPAN = 12.0
# offset points under each point of the timing grid
NESTED_OFFSET_POINTS = 2001

# shared timing grid
TIMING_SPAN = 12.0
TIMING_TAIL = 50.0
TIMING_STEPS_PER_WIDTH = 4
TIMING_POINTS_MAX = 4001


def _checked(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name in ("sigma_cell", "sigma_offset", "sigma_noise", "sigma_timing"):
        if name in values and values[name] < 0:
            raise ValueError(f"{name} is negative")


def log_read_failure(dv0, dv1, sigma_cell0, sigma_cell1, offset_mean, sigma_offset, sigma_noise,
                     sigma_timing0=0.0, sigma_timing1=0.0):
    """Natural logs of the failure probability of one read of 0 and one read of 1."""
    _checked(dv0=dv0, dv1=dv1, sigma_cell=min(sigma_cell0, sigma_cell1), offset_mean=offset_mean,
             sigma_offset=sigma_offset, sigma_noise=sigma_noise, sigma_timing=min(sigma_timing0, sigma_timing1))
    spread0 = math.sqrt(sigma_cell0 ** 2 + sigma_timing0 ** 2 + sigma_offset ** 2 + sigma_noise ** 2)
    spread1 = math.sqrt(sigma_cell1 ** 2 + sigma_timing1 ** 2 + sigma_offset ** 2 + sigma_noise ** 2)
    if spread0 <= 0 or spread1 <= 0:
        raise ValueError("no spread: every sigma is zero")
    return (float(norm.logsf((dv0 + offset_mean) / spread0)),
            float(norm.logsf((dv1 - offset_mean) / spread1)))


def _log_one_minus_power(log_p0, log_p1, count):
    """log(1 - ((1 - p0)(1 - p1))^count), kept accurate for tiny p."""
    with np.errstate(divide="ignore"):
        x = count * (np.log1p(-np.exp(log_p0)) + np.log1p(-np.exp(log_p1)))
        small = np.abs(x) < 1e-12
        out = np.empty_like(x)
        out[small] = math.log(count) + np.logaddexp(log_p0[small], log_p1[small])
        out[~small] = np.log(-np.expm1(x[~small]))
    return out


def _log_macro_at(dv0, dv1, spread0, spread1, offset_mean, sigma_offset, points=OFFSET_POINTS):
    """Natural log of the macro's failure probability for one differential of each read."""
    if sigma_offset > 0:
        # far in the tails the failures come from offsets near the differential
        # itself, so the grid runs from one read's differential to the other's
        low = min(offset_mean - OFFSET_SPAN * sigma_offset, -dv0 - OFFSET_SPAN * spread0)
        high = max(offset_mean + OFFSET_SPAN * sigma_offset, dv1 + OFFSET_SPAN * spread1)
        offsets = np.linspace(low, high, points)
        log_weight = norm.logpdf(offsets, offset_mean, sigma_offset) + math.log(offsets[1] - offsets[0])
    else:
        offsets = np.array([offset_mean])
        log_weight = np.zeros(1)
    log_p0 = log_ndtr(-(dv0 + offsets) / spread0)
    log_p1 = log_ndtr(-(dv1 - offsets) / spread1)
    log_amplifier = float(logsumexp(log_weight + _log_one_minus_power(log_p0, log_p1, CELLS_PER_AMPLIFIER)))
    log_amplifier = min(log_amplifier, 0.0)
    zero = np.array([-np.inf])
    return float(_log_one_minus_power(np.array([log_amplifier]), zero, AMPLIFIERS)[0])


def timing_grid(dv0, dv1, spread0, spread1, offset_mean, sigma_offset, sigma_timing0, sigma_timing1, log_center):
    """Points of the shared timing variable z, in sigmas, over which a macro's failure is integrated.

    The grid reaches down to where the timing alone closes the wider margin and up to
    TIMING_SPAN, but not beyond the point where the weight of z falls TIMING_TAIL
    (natural log) below the failure at z = 0. Its step resolves the narrowest peak.
    """
    reach = math.sqrt(2 * (max(-log_center, 0.0) + TIMING_TAIL))
    closing = max(((dv + abs(offset_mean) + OFFSET_SPAN * sigma_offset) / sigma
                   for dv, sigma in ((dv0, sigma_timing0), (dv1, sigma_timing1)) if sigma > 0))
    low = -min(reach, closing + TIMING_SPAN)
    high = min(reach, TIMING_SPAN)
    width = min(spread / math.hypot(spread, sigma)
                for spread, sigma in ((spread0, sigma_timing0), (spread1, sigma_timing1)))
    points = math.ceil((high - low) * TIMING_STEPS_PER_WIDTH / width) + 1
    if points > TIMING_POINTS_MAX:
        raise ValueError(f"timing grid needs {points} points, more than {TIMING_POINTS_MAX}")
    return np.linspace(low, high, max(points, 3))


def log_macro_failure(dv0, dv1, sigma_cell0, sigma_cell1, offset_mean, sigma_offset, sigma_noise,
                      sigma_timing0=0.0, sigma_timing1=0.0):
    """Natural log of the probability that a macro reads some bit wrong.

    Every amplifier has one offset and serves 32 cells, each read once as 0 and once
    as 1, so the cells of one amplifier share its offset. The eight amplifiers are
    independent. The periphery's timing is one draw for the whole macro: it shifts
    both reads' differentials by sigma_timing0 z and sigma_timing1 z with one unit
    Gaussian z, over which the macro's probability is integrated.
    """
    _checked(dv0=dv0, dv1=dv1, offset_mean=offset_mean, sigma_offset=sigma_offset,
             sigma_noise=sigma_noise, sigma_cell=min(sigma_cell0, sigma_cell1),
             sigma_timing=min(sigma_timing0, sigma_timing1))
    spread0 = math.hypot(sigma_cell0, sigma_noise)
    spread1 = math.hypot(sigma_cell1, sigma_noise)
    if spread0 <= 0 or spread1 <= 0:
        raise ValueError("no spread in the differential")
    log_center = _log_macro_at(dv0, dv1, spread0, spread1, offset_mean, sigma_offset)
    if sigma_timing0 == 0 and sigma_timing1 == 0:
        return log_center

    z = timing_grid(dv0, dv1, spread0, spread1, offset_mean, sigma_offset, sigma_timing0, sigma_timing1,
                    log_center)
    log_macro = np.array([_log_macro_at(dv0 + sigma_timing0 * point, dv1 + sigma_timing1 * point,
                                        spread0, spread1, offset_mean, sigma_offset, NESTED_OFFSET_POINTS)
                          for point in z])
    log_weight = norm.logpdf(z) + math.log(z[1] - z[0])
    return min(float(logsumexp(log_weight + log_macro)), 0.0)


def log10(natural):
    return natural / math.log(10)
