"""Read failure probability from the differential, the sense offset and the noise.

The offset V_os follows the offset bench: it is the input difference v(dl) - v(dlb)
at which the amplifier's decision changes. A read of 1 needs v(dl) - v(dlb) > V_os
and a read of 0 needs v(dl) - v(dlb) < V_os. With dv the differential towards the
stored value (positive), the margins are therefore

    read of 1:  m1 = dv1 - V_os
    read of 0:  m0 = dv0 + V_os

so a positive mean offset helps reads of 0 and hurts reads of 1. The differential
varies from cell to cell with sigma_cell, the offset from amplifier to amplifier
with sigma_os, and each read adds noise of rms sigma_noise, all Gaussian and
independent.
"""

import math

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm

CELLS_PER_AMPLIFIER = 32
AMPLIFIERS = 8
OFFSET_POINTS = 20001
OFFSET_SPAN = 12.0


def _checked(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name in ("sigma_cell", "sigma_offset", "sigma_noise"):
        if name in values and values[name] < 0:
            raise ValueError(f"{name} is negative")


def log_read_failure(dv0, dv1, sigma_cell0, sigma_cell1, offset_mean, sigma_offset, sigma_noise):
    """Natural logs of the failure probability of one read of 0 and one read of 1."""
    _checked(dv0=dv0, dv1=dv1, sigma_cell=min(sigma_cell0, sigma_cell1), offset_mean=offset_mean,
             sigma_offset=sigma_offset, sigma_noise=sigma_noise)
    spread0 = math.sqrt(sigma_cell0 ** 2 + sigma_offset ** 2 + sigma_noise ** 2)
    spread1 = math.sqrt(sigma_cell1 ** 2 + sigma_offset ** 2 + sigma_noise ** 2)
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


def log_macro_failure(dv0, dv1, sigma_cell0, sigma_cell1, offset_mean, sigma_offset, sigma_noise):
    """Natural log of the probability that a macro reads some bit wrong.

    Every amplifier has one offset and serves 32 cells, each read once as 0 and once
    as 1, so the cells of one amplifier share its offset. The eight amplifiers are
    independent.
    """
    _checked(dv0=dv0, dv1=dv1, offset_mean=offset_mean, sigma_offset=sigma_offset,
             sigma_noise=sigma_noise, sigma_cell=min(sigma_cell0, sigma_cell1))
    spread0 = math.hypot(sigma_cell0, sigma_noise)
    spread1 = math.hypot(sigma_cell1, sigma_noise)
    if spread0 <= 0 or spread1 <= 0:
        raise ValueError("no spread in the differential")
    if sigma_offset > 0:
        # far in the tails the failures come from offsets near the differential
        # itself, so the grid runs from one read's differential to the other's
        low = min(offset_mean - OFFSET_SPAN * sigma_offset, -dv0 - OFFSET_SPAN * spread0)
        high = max(offset_mean + OFFSET_SPAN * sigma_offset, dv1 + OFFSET_SPAN * spread1)
        offsets = np.linspace(low, high, OFFSET_POINTS)
        log_weight = norm.logpdf(offsets, offset_mean, sigma_offset) + math.log(offsets[1] - offsets[0])
    else:
        offsets = np.array([offset_mean])
        log_weight = np.zeros(1)
    log_p0 = norm.logsf((dv0 + offsets) / spread0)
    log_p1 = norm.logsf((dv1 - offsets) / spread1)
    log_amplifier = float(logsumexp(log_weight + _log_one_minus_power(log_p0, log_p1, CELLS_PER_AMPLIFIER)))
    log_amplifier = min(log_amplifier, 0.0)
    zero = np.array([-np.inf])
    return float(_log_one_minus_power(np.array([log_amplifier]), zero, AMPLIFIERS)[0])


def log10(natural):
    return natural / math.log(10)
