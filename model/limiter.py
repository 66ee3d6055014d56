"""The output buffer's limiting: a tanh of small-signal gain and differential swing vlim."""

import numpy as np

from model.arrays import paired

ITERATIONS = 200  # Levenberg-Marquardt steps; a clean sweep converges in about 20
SATURATION = 0.8  # both ends of the sweep must reach this fraction of vlim


def limit(v, gain, vlim):
    """vout = vlim tanh(gain v / vlim)."""
    return vlim * np.tanh(gain * np.asarray(v, dtype=float) / vlim)


def fit_tanh(vin, vout):
    """Fit vout = vlim tanh(gain (vin - vin0) / vlim) + vout0 to a DC sweep.

    Start: vout0 and vlim from the middle and half the span of vout, vin0 where vout crosses
    vout0, gain from a straight line through the central points; then a fixed number of
    Levenberg-Marquardt steps on the four parameters. Returns (gain, vlim, vin0, vout0).
    Raises ValueError on non-finite data or a sweep whose ends do not both reach
    |vout - vout0| >= 0.8 vlim on opposite sides.
    """
    x, y = paired(vin, vout, 5, ("vin", "vout"))
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise ValueError("vin repeats a value")
    p = _start(x, y)
    p = _levenberg_marquardt(x, y, p)
    gain, vlim, vin0, vout0 = p
    if not (np.isfinite(p).all() and vlim > 0):
        raise ValueError("the fit did not converge")
    low, high = (y[0] - vout0) / vlim, (y[-1] - vout0) / vlim
    if gain < 0:
        low, high = high, low
    if not (low <= -SATURATION and high >= SATURATION):
        raise ValueError(f"sweep reaches {low:.2f} and {high:.2f} of vlim, "
                         f"needs {SATURATION} on both sides")
    return float(gain), float(vlim), float(vin0), float(vout0)


def _start(x, y):
    vout0, vlim = (y.max() + y.min()) / 2, (y.max() - y.min()) / 2
    if vlim == 0:
        raise ValueError("vout is constant")
    k = int(np.argmin(np.abs(y - vout0)))
    vin0 = x[k]
    centre = np.abs(y - vout0) < vlim / 2
    if np.count_nonzero(centre) >= 2:
        gain = np.polyfit(x[centre], y[centre], 1)[0]
    else:
        gain = np.gradient(y, x)[k]
    return np.array([gain, vlim, vin0, vout0])


def _model(x, p):
    gain, vlim, vin0, vout0 = p
    u = gain * (x - vin0) / vlim
    t = np.tanh(u)
    sech2 = 1 - t**2
    jacobian = np.stack([sech2 * (x - vin0), t - u * sech2, -gain * sech2, np.ones_like(x)],
                        axis=1)
    return vlim * t + vout0, jacobian


def _levenberg_marquardt(x, y, p):
    # (J^T J + lam diag(J^T J)) dp = J^T r; lam falls after a step that lowers the cost
    lam = 1e-3
    fit, jacobian = _model(x, p)
    cost = np.sum((y - fit) ** 2)
    for _ in range(ITERATIONS):
        jtj = jacobian.T @ jacobian
        scale = np.diag(jtj) + 1e-12 * np.diag(jtj).max()  # keeps a dead column solvable
        step = np.linalg.solve(jtj + lam * np.diag(scale), jacobian.T @ (y - fit))
        trial = p + step
        trial_fit, trial_jacobian = _model(x, trial)
        trial_cost = np.sum((y - trial_fit) ** 2)
        if np.isfinite(trial_cost) and trial_cost < cost and trial[1] > 0:
            p, fit, jacobian, cost = trial, trial_fit, trial_jacobian, trial_cost
            lam = max(lam / 3, 1e-12)
        else:
            lam = min(lam * 10, 1e12)
    return p
