"""Long PRBS records through the model: pattern, input current, response, eye, and the
sensitivity that the noise, offset and eye give."""

import math

import numpy as np

from model.arrays import paired

from daulux import prbs as _prbs

from model.limiter import limit
from model.response import loop_poles

UNIFORM = 1e-6  # relative spread of time steps accepted as a uniform grid
TAPS = {15: (14, 13)}  # x^15 + x^14 + 1: output taps of the shift register


def prbs(order):
    """One period of the maximal-length PRBS of x^7 + x^6 + 1 or x^15 + x^14 + 1, seed all ones:
    2^n - 1 bits as int8. Order 7 is daulux.prbs.prbs7()."""
    if order == 7:
        return _prbs.prbs7()
    if order not in TAPS:
        raise ValueError(f"order {order} is not 7 or 15")
    high, low = TAPS[order]
    mask = (1 << order) - 1
    state, bits = mask, np.empty(mask, dtype=np.int8)
    for k in range(mask):
        bit = ((state >> high) ^ (state >> low)) & 1
        state = ((state << 1) | bit) & mask
        bits[k] = bit
    return bits


def longest_run(bits):
    """Longest run of equal bits, counted cyclically over the period."""
    bits = _bits(bits)
    changes = np.flatnonzero(bits != np.roll(bits, 1))  # a run starts at each change
    if changes.size == 0:
        return int(bits.size)
    return int(np.max(np.diff(np.append(changes, changes[0] + bits.size))))


def waveform(bits, rate, amplitude, samples_per_bit=32, edge=80e-12, average=True):
    """NRZ photocurrent of the bits: (t, i) on a uniform grid of samples_per_bit a bit.

    Bit k occupies [k T, (k + 1) T), T = 1/rate, and its edge is a straight ramp over `edge`
    from the previous level, starting at k T; the record starts at the pattern mean, as the
    transistor benches do, and ramps to bit 0. With average=True the current swings between 0
    and amplitude (the photodiode's DC is the pattern mean); with average=False the pattern mean
    is subtracted (a zero-mean swing, starting at 0).
    """
    bits = _bits(bits)
    if not (0 < rate < np.inf and np.isfinite(amplitude)):
        raise ValueError("rate must be positive and amplitude finite")
    if not (int(samples_per_bit) == samples_per_bit >= 2 and 0 <= edge < 1 / rate):
        raise ValueError("need 2 samples a bit at least and an edge shorter than a bit")
    samples_per_bit = int(samples_per_bit)
    levels = amplitude * bits.astype(float)
    mean = levels.mean()
    dt = 1 / (rate * samples_per_bit)
    n = np.arange(bits.size * samples_per_bit + 1)
    k = np.minimum(n // samples_per_bit, bits.size - 1)
    into = (n - k * samples_per_bit) * dt  # time since the start of bit k
    before = np.append(mean, levels[:-1])[k]
    ramp = np.clip(into / edge, 0, 1) if edge > 0 else np.ones(n.size)
    i = before + (levels[k] - before) * ramp
    return n * dt, (i if average else i - mean)


def respond(t, i, zt0, f0, q, f_hp, l0, gain=None, vlim=None):
    """Model output v(t) of the current i(t) through Zt(s) = two-pole low-pass times the DC
    loop's return 1 / (1 + L(s)), L(s) = L0 / (1 + s/w_p) crossing unity at f_hp
    (response.loop_poles: w_p = 2 pi f_p, w_c = (1 + L0) w_p).

    State space, with w0 = 2 pi f0 and zt0 = 1 inside:
        x1' = w0 x2,   x2' = -w0 x1 - (w0/q) x2 + w0 i,   v = zt0 (x1 - x3),
        x3' = w_p (L0 (x1 - x3) - x3) = (w_c - w_p) x1 - w_c x3,
    so that x1 is the low-pass output and x3 the part of it that the DC loop cancels. It is
    discretised exactly for an input linear between the samples of the uniform grid (first-order
    hold, from the exponential of the augmented matrix). The states start at the DC steady state
    of i[0] held forever: x1 = i[0], x3 = i[0] L0 / (1 + L0), so v starts at zt0 i[0] / (1 + L0),
    the loop's floor (the benches start settled at their first level). L0 = inf is the
    high-pass s / (s + w_hp), v starting at 0. With f_hp = 0 there is no loop: x3 stays 0 and v
    starts at zt0 i[0].
    If gain and vlim are given the buffer limits the output: zt0 already includes the buffer's
    small-signal gain, so its input is v / gain and out = limit(v / gain, gain, vlim)
    = vlim tanh(v / vlim).
    """
    t, i = _record(t, i)
    if not (zt0 != 0 and np.isfinite(zt0) and 0 < f0 < np.inf and 0 < q < np.inf):
        raise ValueError("need zt0 finite and non-zero, f0 and q positive")
    f_p, f_c = loop_poles(f_hp, l0)
    if (gain is None) != (vlim is None):
        raise ValueError("give both gain and vlim, or neither")
    phi, g0, g1 = _discretise(2 * np.pi * f0, q, 2 * np.pi * f_p, 2 * np.pi * f_c, t[1] - t[0])
    cancelled = i[0] * (1 - f_p / f_c) if f_hp > 0 else 0.0  # L0 / (1 + L0) = 1 - f_p / f_c
    v = zt0 * _simulate(phi, g0, g1, i, (i[0], 0.0, cancelled))
    if gain is None:
        return v
    if not (gain != 0 and np.isfinite(gain) and 0 < vlim < np.inf):
        raise ValueError("need gain finite and non-zero, vlim positive")
    return limit(v / gain, gain, vlim)


def eye_opening(t, v, rate, bits, skip_bits=0):
    """Inner eye height: max over phases of (min over ones - max over zeros) of v sampled at
    t0 + k T + phase for bit k, t0 = t[0], T = 1/rate. Returns (opening, best_phase).

    Bit k occupies [t0 + k T, t0 + (k + 1) T) at the input; the phases run over [0, 2 T) in steps
    of the record's grid, so a response delayed by d < T is sampled inside its own bit (at
    d + T/2 for its centre) with bit k's label: the true opening of a delayed eye is found. The
    bits counted are those from skip_bits on whose sample at the latest phase falls within the
    record, the same set at every phase. The best phase is the middle of the run of phases that
    share the largest opening (an ideal eye is flat across the bit). A closed eye is negative.
    """
    t, v = _record(t, v)
    bits = _bits(bits)
    if not 0 < rate < np.inf:
        raise ValueError("rate must be positive")
    bit_time, dt = 1 / rate, t[1] - t[0]
    phases = np.arange(math.ceil(2 * bit_time / dt - UNIFORM)) * dt
    if not (int(skip_bits) == skip_bits >= 0):
        raise ValueError("skip_bits must be a whole number, not negative")
    last = min(bits.size, math.floor((t[-1] - t[0] - phases[-1]) / bit_time + UNIFORM) + 1)
    counted = np.arange(int(skip_bits), last)
    ones = bits[counted] > 0
    if not (ones.any() and (~ones).any()):
        raise ValueError("the counted bits need both ones and zeros")
    samples = np.interp(t[0] + counted * bit_time + phases[:, None], t, v)
    openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(openings))
    flat = np.isclose(openings, openings[best], rtol=0, atol=1e-9 * np.ptp(v))
    end = best
    while end + 1 < phases.size and flat[end + 1]:
        end += 1
    return float(openings[best]), float((phases[best] + phases[end]) / 2)


def droop_pct(f_hp, l0, run_bits, rate):
    """Droop of the DC loop's return over n equal bits, from its step response
    1/(1 + L0) + L0/(1 + L0) exp(-w_c t): 100 L0/(1 + L0) (1 - exp(-2 pi f_c n / rate)),
    with L0/(1 + L0) = 1 - f_p/f_c (response.loop_poles)."""
    if not (run_bits >= 0 and 0 < rate < np.inf):
        raise ValueError("need run_bits not negative, rate positive")
    f_p, f_c = loop_poles(f_hp, l0)
    return 100 * (1 - f_p / f_c) * (1 - math.exp(-2 * math.pi * f_c * run_bits / rate))


def q_of_ber(ber):
    """Q with 0.5 erfc(Q / sqrt(2)) = ber, by bisection."""
    if not 0 < ber < 0.5:
        raise ValueError("ber must be between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sensitivity(i_rms, v_os, zt, q, eye_fraction=1.0):
    """Input current, A peak to peak, for the BER of q: 2 (q i_rms + |v_os / zt|) / eye_fraction.

    i_rms is the input-referred noise (A rms), v_os the output offset (V) over the transimpedance
    zt (ohm), eye_fraction the model eye's inner height over its ideal (ISI-free) height.
    """
    if not (i_rms >= 0 and np.isfinite(i_rms) and np.isfinite(v_os) and q > 0):
        raise ValueError("need i_rms and v_os finite, i_rms not negative, q positive")
    if not (zt != 0 and np.isfinite(zt) and 0 < eye_fraction <= 1):
        raise ValueError("need zt finite and non-zero, 0 < eye_fraction <= 1")
    return 2 * (q * i_rms + abs(v_os / zt)) / eye_fraction


def optical_dbm(i_pp, responsivity=0.7):
    """Average optical power, dBm, of an NRZ signal with infinite extinction ratio:
    OMA = i_pp / responsivity, P_avg = OMA / 2, 10 log10(P_avg / 1 mW)."""
    if not (i_pp > 0 and np.isfinite(i_pp) and 0 < responsivity < np.inf):
        raise ValueError("need i_pp and responsivity positive")
    return 10 * math.log10(i_pp / responsivity / 2 / 1e-3)


def _discretise(w0, q, wp, wc, h):
    # x[n+1] = phi x[n] + g0 i[n] + g1 (i[n+1] - i[n]): exp of [[A h, B h, 0], [0, 0, 1], [0, 0, 0]]
    m = np.zeros((5, 5))
    m[:3, :3] = np.array([[0, w0, 0], [-w0, -w0 / q, 0], [wc - wp, 0, -wc]]) * h
    m[1, 3] = w0 * h
    m[3, 4] = 1
    e = _expm(m)
    return e[:3, :3], e[:3, 3], e[:3, 4]


def _simulate(phi, g0, g1, i, x):
    # x[n+1] = phi x[n] + g0 i[n] + g1 (i[n+1] - i[n]), returns x1 - x3; written out in Python
    # floats, as a numpy product of three states a step costs more than its arithmetic
    (p11, p12, p13), (p21, p22, p23), (p31, p32, p33) = phi.tolist()
    (a1, a2, a3), (b1, b2, b3) = g0.tolist(), g1.tolist()
    x1, x2, x3 = x
    out = [x1 - x3]
    for now, step in zip(i[:-1].tolist(), np.diff(i).tolist()):
        x1, x2, x3 = (p11 * x1 + p12 * x2 + p13 * x3 + a1 * now + b1 * step,
                      p21 * x1 + p22 * x2 + p23 * x3 + a2 * now + b2 * step,
                      p31 * x1 + p32 * x2 + p33 * x3 + a3 * now + b3 * step)
        out.append(x1 - x3)
    return np.array(out)


def _expm(m):
    # scaling and squaring: Taylor series to 20 terms on m / 2^s with |m / 2^s| <= 1/2
    norm = np.abs(m).sum(axis=1).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0 else 0
    a = m / 2**squarings
    term = result = np.eye(m.shape[0])
    for k in range(1, 21):
        term = term @ a / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    return bits.astype(np.int8)


def _record(t, x):
    t, x = paired(t, x, 2, ("t", "the signal"))
    steps = np.diff(t)
    if steps[0] <= 0 or np.ptp(steps) > UNIFORM * steps[0]:
        raise ValueError("t must be a uniform increasing grid")
    return t, x
