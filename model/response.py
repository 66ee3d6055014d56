"""Small-signal transimpedance of a range: a two-pole low-pass times the DC loop's return."""

import numpy as np

from model.arrays import paired

HALF_POWER_DB = 10 * np.log10(2)  # 3.0103 dB
# a2 (2 pi f_max)^2 below this fraction of a0 + a1 (2 pi f_max): no second pole in the band
UNRESOLVED = 1e-6


def two_pole(f, zt0, f0, q):
    """Zt(f) = Zt0 / (1 + j f/(f0 q) - (f/f0)^2), f in Hz."""
    x = np.asarray(f, dtype=float) / f0
    return zt0 / (1 + 1j * x / q - x**2)


def loop_poles(f_hp, l0):
    """(f_p, f_c) of the DC loop's gain L(f) = L0 / (1 + j f/f_p) that crosses unity at f_hp:

        f_p = f_hp / sqrt(L0^2 - 1),   f_c = (1 + L0) f_p = f_hp sqrt((L0 + 1) / (L0 - 1)),

    f_c being the closed loop's pole. L0 = inf gives (0, f_hp). Needs L0 > 1 (a loop that never
    reaches 1 has no crossing) and f_hp finite, not negative.
    """
    if not (0 <= f_hp < np.inf and l0 > 1):
        raise ValueError("need f_hp finite and not negative, l0 above 1")
    return f_hp / np.sqrt(l0**2 - 1), f_hp * np.sqrt((1 + 1 / l0) / (1 - 1 / l0))


def dc_loop(f, f_hp, l0):
    """D(f) = 1 / (1 + L(f)) = (j f + f_p) / (j f + f_c): the DC loop's return, D(0) = 1/(1 + L0).

    At L0 = inf it is the high-pass j f / (j f + f_hp).
    """
    f_p, f_c = loop_poles(f_hp, l0)
    jf = 1j * np.asarray(f, dtype=float)
    return (jf + f_p) / (jf + f_c)


def zt(f, zt0, f0, q, f_hp, l0):
    """Zt(f) = two_pole(f) * dc_loop(f)."""
    return two_pole(f, zt0, f0, q) * dc_loop(f, f_hp, l0)


def bw_two_pole(f0, q):
    """-3 dB frequency of two_pole: f3 = f0 sqrt(u), u = (b + sqrt(b^2 + 4)) / 2, b = 2 - 1/q^2.

    From |Zt/Zt0|^2 = 1 / ((1 - u)^2 + u/q^2) = 1/2 with u = (f/f0)^2.
    """
    if not (f0 > 0 and q > 0):
        raise ValueError("f0 and q must be positive")
    b = 2 - 1 / q**2
    return f0 * np.sqrt((b + np.sqrt(b**2 + 4)) / 2)


def peaking_db(q):
    """Peak of |two_pole| over Zt0: 0 for q <= 1/sqrt(2), else 20 log10(q / sqrt(1 - 1/(4 q^2)))."""
    if not q > 0:
        raise ValueError("q must be positive")
    if q <= 1 / np.sqrt(2):
        return 0.0
    return float(20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2))))


def fit_two_pole(f, h, f_max):
    """Fit (zt0, f0, q) of two_pole to complex samples h(f), f <= f_max.

    Linear least squares on 1/h = a0 + a1 s + a2 s^2, s = j 2 pi f: the real rows
    Re(1/h) = a0 - a2 w^2 and imaginary rows Im(1/h) = a1 w are stacked and weighted by |h|,
    so each point counts by its relative error; s is scaled by 2 pi f_max for conditioning.
    Then zt0 = 1/a0, w0 = sqrt(a0/a2), q = a0 / (a1 w0).
    Raises ValueError on fewer than 3 points, non-finite or zero samples, or a fit that is not a
    two-pole low-pass: a0 or a1 not positive, or a2 not positive, counting a2 as zero where
    a2 (2 pi f_max)^2 < 1e-6 (a0 + a1 2 pi f_max). A one-pole response has a2 = 0 and is refused.
    """
    f, h = _fit_band(f, h, f_max)
    x, g = f / f_max, 1 / h  # x = w / w_max
    weight = np.abs(h)
    zero = np.zeros_like(x)
    rows = np.concatenate([np.stack([np.ones_like(x), zero, -x**2], axis=1),
                           np.stack([zero, x, zero], axis=1)]) * np.tile(weight, 2)[:, None]
    rhs = np.concatenate([g.real, g.imag]) * np.tile(weight, 2)
    a0, b1, b2 = np.linalg.lstsq(rows, rhs, rcond=None)[0]  # b1 = a1 w_max, b2 = a2 w_max^2
    if not (a0 > 0 and b1 > 0):
        raise ValueError("fit is not a low-pass (a0 or a1 not positive)")
    if not b2 > UNRESOLVED * (a0 + b1):
        raise ValueError("fit has no second pole in the band (a2 not positive)")
    x0 = np.sqrt(a0 / b2)  # w0 / w_max
    return float(1 / a0), float(x0 * f_max), float(a0 / (b1 * x0))


def fit_magnitude(f, h, f_max):
    """Fit (zt0, f0, q) of two_pole to the magnitude of samples h(f), f <= f_max.

    |Zt0 / Zt|^2 = 1 + (1/q^2 - 2) x^2 + x^4, x = f/f0, is linear in x^2 and x^4: least
    squares on 1/|h|^2 = c0 + c1 y^2 + c2 y^4, y = f/f_max, each row weighted by |h|^2 (its
    relative error). Then zt0 = 1/sqrt(c0), f0 = f_max (c0/c2)^(1/4), 1/q^2 = 2 + c1 y0^2/c0.
    The phase is left out, so a response whose excess phase is a delay keeps its magnitude's
    bandwidth and peaking. Raises ValueError on fewer than 3 points, non-finite or zero
    samples, or a fit that is not a two-pole low-pass (c0 or c2 not positive, or 1/q^2 <= 0).
    """
    f, h = _fit_band(f, h, f_max)
    m2 = np.abs(h) ** 2
    y2 = (f / f_max) ** 2
    rows = np.stack([np.ones_like(y2), y2, y2**2], axis=1) * m2[:, None]
    c0, c1, c2 = np.linalg.lstsq(rows, np.ones_like(y2), rcond=None)[0]
    if not (c0 > 0 and c2 > UNRESOLVED * c0):
        raise ValueError("fit is not a two-pole low-pass (c0 or c2 not positive)")
    y0 = (c0 / c2) ** 0.25
    inverse_q2 = 2 + c1 * y0**2 / c0
    if not inverse_q2 > 0:
        raise ValueError("fit has no finite q (1/q^2 not positive)")
    return float(1 / np.sqrt(c0)), float(y0 * f_max), float(1 / np.sqrt(inverse_q2))


def bw_from_samples(f, h, f_ref=10e6):
    """-3 dB frequency of |h| relative to |h(f_ref)|: the quantity of the ngspice measure
    `meas ac ... when zt_db = zt - 3.0103 fall=1 from=10meg`, zt being the level at f_ref.

    The reference and the crossing are interpolated in dB, linear in log f, between the two
    samples around them; the crossing is the first falling one from the first sample at or
    above f_ref.
    """
    f, db = _log_grid(f, h)
    if not f[0] <= f_ref <= f[-1]:
        raise ValueError(f"f_ref {f_ref:g} Hz is outside the samples")
    level = np.interp(np.log(f_ref), np.log(f), db) - HALF_POWER_DB
    crossing = _first_fall(f, db, level, f_ref)
    if crossing is None:
        raise ValueError("|h| does not fall 3 dB below its value at f_ref")
    return crossing


def loop_corner(f, loop):
    """Frequency where |loop| first falls through 1, interpolated in log f and dB.

    For L = L0 / (1 + s/wl) it is wl sqrt(L0^2 - 1), about L0 wl, and the closed-loop pole
    wl (1 + L0) lies above it by the factor sqrt((L0 + 1) / (L0 - 1)), about 1 + 1/L0
    (loop_poles).
    """
    f, db = _log_grid(f, loop)
    crossing = _first_fall(f, db, 0.0, f[0])
    if crossing is None:
        raise ValueError("|loop| never falls through 1")
    return crossing


def compose(f, *blocks):
    """Product of complex block responses sampled on the same f."""
    shape = np.shape(f)
    if not blocks:
        raise ValueError("no block to compose")
    for k, block in enumerate(blocks):
        if np.shape(block) != shape:
            raise ValueError(f"block {k} has shape {np.shape(block)}, f has {shape}")
    return np.prod(np.array(blocks, dtype=complex), axis=0)


def _fit_band(f, h, f_max):
    # the samples up to f_max, checked: 3 at least, finite, none zero
    f, h = paired(f, h, 0, ("f", "h"), complex_y=True)
    if not (np.isfinite(f_max) and f_max > 0):
        raise ValueError("f_max must be finite and positive")
    band = (f >= 0) & (f <= f_max)
    if np.count_nonzero(band) < 3:
        raise ValueError("need 3 samples at least up to f_max")
    if np.any(h[band] == 0):
        raise ValueError("h is zero at a sample")
    return f[band], h[band]


def _log_grid(f, h):
    f, h = paired(f, h, 2, ("f", "h"), complex_y=True)
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing")
    if np.any(h == 0):
        raise ValueError("h is zero at a sample")
    return f, 20 * np.log10(np.abs(h))


def _first_fall(f, db, level, start):
    # first pair k, k+1 with f[k] >= start and db[k] >= level > db[k+1]
    above = db >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:] & (f[:-1] >= start))
    if falls.size == 0:
        return None
    k = falls[0]
    x = (db[k] - level) / (db[k] - db[k + 1])
    return float(f[k] * (f[k + 1] / f[k]) ** x)
