"""Mismatch as sigmas: Pelgrom's law per device, and sensitivities times sigmas added in RSS.

Widths and lengths are in metres, coefficients in V m or fraction m.
"""

import math

import numpy as np

# Threshold mismatch coefficients of the kit's low-voltage MOSFETs, per device: the kit's
# sg13g2_moslv_mismatch.lib gives sg13g2_lv_nmos_delvto_mm = 0.0039 and
# sg13g2_lv_pmos_delvto_mm = 0.0022, which sg13g2_moslv_mod_mismatch.lib applies as the sigma
# of one device's delvto divided by sqrt(m w l / 1 um^2): 3.9 mV um and 2.2 mV um.
A_VT_NMOS = 3.9e-3 * 1e-6  # V m
A_VT_PMOS = 2.2e-3 * 1e-6  # V m


def sigma_vt(w, l, a_vt):
    """Threshold sigma of one device: a_vt / sqrt(w l)."""
    return a_vt / math.sqrt(_area(w, l, a_vt))


def sigma_pair(sigma_one):
    """Sigma of the difference of two matched devices: sqrt(2) sigma_one."""
    if not (np.isfinite(sigma_one) and sigma_one >= 0):
        raise ValueError("sigma must be finite and not negative")
    return math.sqrt(2) * sigma_one


def sigma_rel_resistor(w, l, a_r):
    """Relative sigma of one resistor: a_r / sqrt(w l), a_r the relative mismatch coefficient
    per device (fraction m) for the resistor type, given by the caller."""
    return a_r / math.sqrt(_area(w, l, a_r))


def rss(contributions):
    """sqrt(sum((|s_k| sigma_k)^2)) over pairs (s_k, sigma_k): sensitivity per unit and the
    sigma in that unit; complex sensitivities (phasors at one frequency) count by magnitude."""
    pairs = list(contributions)
    if not pairs:
        raise ValueError("no contribution")
    total = 0.0
    for k, pair in enumerate(pairs):
        if len(pair) != 2:
            raise ValueError(f"contribution {k} is not a (sensitivity, sigma) pair")
        s, sigma = abs(complex(pair[0])), float(pair[1])
        if not (np.isfinite(s) and np.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"contribution {k} is not finite or has a negative sigma")
        total += (s * sigma) ** 2
    return math.sqrt(total)


def two_sigma(contributions):
    """2 rss(contributions)."""
    return 2 * rss(contributions)


def _area(w, l, coefficient):
    if not all(np.isfinite(v) for v in (w, l, coefficient)):
        raise ValueError("w, l and the coefficient must be finite")
    if not (w > 0 and l > 0 and coefficient >= 0):
        raise ValueError("w and l must be positive, the coefficient not negative")
    return w * l
