"""Noise power densities: referred to the input, summed, and averaged over a band."""

import numpy as np


def refer(s_out, gain):
    """Input-referred density s_in = s_out / |gain|^2 (gain in output units per input unit)."""
    s_out, gain = np.asarray(s_out, dtype=float), np.asarray(gain)
    if not (np.isfinite(s_out).all() and np.isfinite(gain).all()):
        raise ValueError("s_out and gain must be finite")
    if np.any(gain == 0):
        raise ValueError("gain is zero")
    return s_out / np.abs(gain) ** 2


def total(*spectra):
    """s = sum of the densities s_k: uncorrelated sources add in power."""
    if not spectra:
        raise ValueError("no spectrum to add")
    shapes = {np.shape(s) for s in spectra}
    if len(shapes) != 1:
        raise ValueError(f"spectra have different shapes {sorted(shapes)}")
    s = np.sum(np.array(spectra, dtype=float), axis=0)
    if not np.isfinite(s).all():
        raise ValueError("spectra must be finite")
    return s


def average_density(f, s, f_max):
    """RMS-averaged density over 0..f_max: sqrt(integral(s df, 0..f_max) / f_max)."""
    return float(np.sqrt(_band_power(f, s, f_max) / f_max))


def rms(f, s, f_max):
    """Integrated noise sqrt(integral(s df, 0..f_max)): A rms for s in A^2/Hz."""
    return float(np.sqrt(_band_power(f, s, f_max)))


def _band_power(f, s, f_max):
    # s[0] f[0] below the grid (flat), trapezoid above, s(f_max) interpolated in log f
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or f.size < 2:
        raise ValueError("f and s must be 1-D arrays of one length, 2 samples at least")
    if not (np.isfinite(f).all() and np.isfinite(s).all() and np.isfinite(f_max)):
        raise ValueError("f, s and f_max must be finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise ValueError("f must be positive and increasing, s not negative")
    if not f_max > 0:
        raise ValueError("f_max must be positive")
    if f[-1] < f_max:
        raise ValueError(f"grid stops at {f[-1]:g} Hz, short of f_max {f_max:g} Hz")
    if f_max <= f[0]:
        return s[0] * f_max
    k = int(np.searchsorted(f, f_max))  # f[k - 1] < f_max <= f[k]
    x = np.log(f_max / f[k - 1]) / np.log(f[k] / f[k - 1])
    s_max = s[k - 1] + x * (s[k] - s[k - 1])
    band_f, band_s = np.append(f[:k], f_max), np.append(s[:k], s_max)
    return s[0] * f[0] + np.trapezoid(band_s, band_f)
