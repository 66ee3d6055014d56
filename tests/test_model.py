import math

import numpy as np
import pytest

from daulux import prbs as bench_prbs
from model import limiter, mismatch, noise, records, response

ZT0, F0, Q = 1000.0, 2e9, 0.8
BUTTERWORTH = 1 / math.sqrt(2)


def step_response(q, x):
    # closed form unit step of 1 / (1 + s/(w0 q) + s^2/w0^2) at x = w0 t, q > 1/2
    zeta = 1 / (2 * q)
    wd = math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * x) * (np.cos(wd * x) + zeta / wd * np.sin(wd * x))


def crossing(x, y, level):
    # first rising crossing, linear between samples
    k = int(np.flatnonzero((y[:-1] < level) & (y[1:] >= level))[0])
    return x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k])


def step(f0, f_hp, q, periods=20, per_period=1000):
    t = np.arange(periods * per_period + 1) / (f0 * per_period)
    i = np.where(t > 0, 1e-6, 0.0)
    return t, records.respond(t, i, ZT0, f0, q, f_hp, math.inf)


# response

def test_butterworth_bandwidth_and_peaking():
    assert response.bw_two_pole(F0, BUTTERWORTH) == pytest.approx(F0, rel=1e-12)
    assert response.peaking_db(BUTTERWORTH) == 0.0
    assert abs(response.two_pole(F0, 1.0, F0, BUTTERWORTH)) == pytest.approx(BUTTERWORTH)


def test_q_one_bandwidth_and_peaking():
    assert response.bw_two_pole(F0, 1.0) / F0 == pytest.approx(1.272, abs=1e-3)
    assert response.peaking_db(1.0) == pytest.approx(1.249, abs=1e-3)
    f = np.linspace(0.1, 2, 20001) * F0
    peak = 20 * np.log10(np.abs(response.two_pole(f, 1.0, F0, 1.0)).max())
    assert peak == pytest.approx(response.peaking_db(1.0), abs=1e-6)


@pytest.mark.parametrize("q", [0.5, BUTTERWORTH, 0.8, 1.0])
def test_bandwidth_from_samples_matches_closed_form(q):
    f = np.logspace(6, 11, 2001)
    h = response.two_pole(f, ZT0, F0, q)
    assert response.bw_from_samples(f, h) == pytest.approx(response.bw_two_pole(F0, q), rel=5e-3)


def test_bandwidth_from_samples_needs_a_fall():
    f = np.logspace(6, 9, 100)
    with pytest.raises(ValueError):
        response.bw_from_samples(f, response.two_pole(f, ZT0, 1e12, Q))


def test_zt_mid_band_is_zt0():
    assert response.zt(1e6, ZT0, F0, Q, 1e3, 9.0) == pytest.approx(ZT0, rel=1e-3)


def test_highpass_leads_by_45_degrees_at_its_corner():
    assert np.angle(response.dc_loop(1e5, 1e5, math.inf), deg=True) == pytest.approx(45.0)
    assert abs(response.dc_loop(1e5, 1e5, math.inf)) == pytest.approx(BUTTERWORTH)


def test_compose_multiplies_and_checks_shapes():
    f = np.logspace(3, 10, 50)
    expected = response.zt(f, ZT0, F0, Q, 1e5, 9.0)
    composed = response.compose(f, response.two_pole(f, ZT0, F0, Q), response.dc_loop(f, 1e5, 9.0))
    assert np.allclose(composed, expected, rtol=1e-14)
    with pytest.raises(ValueError):
        response.compose(f, expected[:-1])


# the DC loop's floor: 1 / (1 + L), L = L0 / (1 + j f/f_p) crossing unity at f_hp

F_HP = 88e3


def test_loop_poles_known_answers():
    # L0 = 9: f_p = f_hp / sqrt(80), f_c = 10 f_p = f_hp sqrt(10/8)
    f_p, f_c = response.loop_poles(F_HP, 9.0)
    assert f_p == pytest.approx(F_HP / math.sqrt(80), rel=1e-12)
    assert f_c == pytest.approx(F_HP * math.sqrt(1.25), rel=1e-12)
    assert response.loop_poles(F_HP, math.inf) == (0.0, F_HP)


def test_loop_gain_of_loop_poles_crosses_unity_at_f_hp():
    # the one-pole loop that loop_poles stands for gives back the corner the bench reads
    f_p, _ = response.loop_poles(F_HP, 9.0)
    f = np.logspace(2, 8, 601)
    assert abs(9.0 / (1 + 1j * F_HP / f_p)) == pytest.approx(1.0, rel=1e-12)
    assert response.loop_corner(f, 9.0 / (1 + 1j * f / f_p)) == pytest.approx(F_HP, rel=1e-3)


def test_dc_loop_leaves_a_tenth_of_dc_at_l0_nine():
    assert response.dc_loop(0.0, F_HP, 9.0) == pytest.approx(0.1, rel=1e-12)
    assert response.dc_loop(0.0, F_HP, 99.0) == pytest.approx(0.01, rel=1e-12)
    # at the crossing, |L| = 1: D = (1 + j sqrt(80)) / (10 + j sqrt(80))
    expected = (1 + 1j * math.sqrt(80)) / (10 + 1j * math.sqrt(80))
    assert response.dc_loop(F_HP, F_HP, 9.0) == pytest.approx(expected, rel=1e-12)
    assert abs(1 / response.dc_loop(F_HP, F_HP, 9.0) - 1) == pytest.approx(1.0, rel=1e-12)
    assert response.dc_loop(1e9, F_HP, 9.0) == pytest.approx(1.0, abs=1e-4)


def test_dc_loop_is_the_old_highpass_at_infinite_gain():
    f = np.logspace(0, 9, 91)
    highpass = 1j * f / (1j * f + F_HP)
    assert np.allclose(response.dc_loop(f, F_HP, math.inf), highpass, rtol=1e-14, atol=0)
    assert response.dc_loop(0.0, F_HP, math.inf) == 0
    assert np.allclose(response.dc_loop(f, F_HP, 1e6), highpass, rtol=0, atol=2e-6)


def test_zt_at_dc_is_zt0_over_one_plus_l0():
    assert response.zt(0.0, ZT0, F0, Q, F_HP, 9.0) == pytest.approx(ZT0 / 10, rel=1e-12)
    assert response.zt(0.0, -ZT0, F0, Q, F_HP, 19.0) == pytest.approx(-ZT0 / 20, rel=1e-12)


def test_respond_held_current_stays_on_the_floor():
    # a current held since before the record: the loop has settled, v = zt0 i / (1 + L0)
    t = np.arange(1001) * 1e-10
    v = records.respond(t, np.full(t.size, 100e-6), ZT0, F0, Q, F_HP, 9.0)
    assert np.allclose(v, ZT0 * 100e-6 / 10, rtol=1e-9, atol=0)
    assert np.allclose(records.respond(t, np.full(t.size, 100e-6), ZT0, F0, Q, F_HP, math.inf),
                       0, rtol=0, atol=1e-12)


def test_respond_step_settles_to_the_floor_at_the_closed_loop_pole():
    # 0 to 100 uA: v = zt0 i (0.1 + 0.9 exp(-2 pi f_c (t - d))) once the two-pole has settled,
    # d the delay of the first-order hold's ramp over the first sample (0.5 ns) and the
    # two-pole's group delay 1 / (w0 q)
    f_hp, l0 = 1e6, 9.0
    f_c = f_hp * math.sqrt(1.25)
    d = 0.5e-9 + 1 / (2 * np.pi * F0 * Q)
    t = np.arange(20001) * 1e-9
    v = records.respond(t, np.where(t > 0, 100e-6, 0.0), ZT0, F0, Q, f_hp, l0)
    late = t > 20e-9
    expected = ZT0 * 100e-6 * (0.1 + 0.9 * np.exp(-2 * np.pi * f_c * (t[late] - d)))
    assert np.allclose(v[late], expected, rtol=1e-5, atol=0)
    assert v[-1] == pytest.approx(ZT0 * 100e-6 / 10, rel=1e-9)


def test_respond_sine_matches_zt_with_the_floor():
    # at the loop's crossing, where the floor and the closed-loop pole both count
    f = f_hp = 50e6
    t = np.arange(100001) * 1e-11
    v = records.respond(t, 1e-6 * np.sin(2 * np.pi * f * t), ZT0, F0, Q, f_hp, 9.0)
    late = t > 0.5e-6
    basis = np.stack([np.sin(2 * np.pi * f * t[late]), np.cos(2 * np.pi * f * t[late])], axis=1)
    re, im = np.linalg.lstsq(basis, v[late] / 1e-6, rcond=None)[0]
    assert complex(re, im) == pytest.approx(response.zt(f, ZT0, F0, Q, f_hp, 9.0), rel=1e-3)


def test_mean_of_a_prbs_follows_the_floor():
    # PRBS7 from its mean (64 ones of 127 at 200 uA), loop frozen over the record: the mean
    # over the second period is I_avg zt0 / (1 + L0)
    bits, rate = np.tile(records.prbs(7), 2), 2.5e9
    t, i = records.waveform(bits, rate, 200e-6, samples_per_bit=16)
    v = records.respond(t, i, ZT0, F0, Q, 1e3, 9.0)
    second = (t >= 127 / rate) & (t < 254 / rate)
    assert np.mean(v[second]) == pytest.approx(ZT0 * 200e-6 * 64 / 127 / 10, rel=2e-3)


def test_fit_two_pole_exact():
    f = np.logspace(6, np.log10(4e9), 200)
    fit = response.fit_two_pole(f, response.two_pole(f, ZT0, F0, Q), 4e9)
    assert fit == pytest.approx((ZT0, F0, Q), rel=1e-6)


def test_fit_two_pole_noisy():
    rng = np.random.default_rng(1)
    f = np.logspace(6, np.log10(4e9), 200)
    h = response.two_pole(f, ZT0, F0, Q)
    h = h * (1 + 0.01 * rng.standard_normal(f.size) + 0.01j * rng.standard_normal(f.size))
    assert response.fit_two_pole(f, h, 4e9) == pytest.approx((ZT0, F0, Q), rel=0.02)


def test_fit_two_pole_refuses_one_pole():
    f = np.logspace(6, np.log10(4e9), 200)
    with pytest.raises(ValueError, match="second pole"):
        response.fit_two_pole(f, ZT0 / (1 + 1j * f / 1e9), 4e9)


@pytest.mark.parametrize("q", [0.6, 1 / np.sqrt(2), 1.3])
def test_fit_magnitude_exact(q):
    f = np.logspace(6, np.log10(4e9), 200)
    fit = response.fit_magnitude(f, response.two_pole(f, ZT0, F0, q), 4e9)
    assert fit == pytest.approx((ZT0, F0, q), rel=1e-6)


def test_fit_magnitude_ignores_a_delay():
    # a pure delay changes the phase only: the magnitude's fit is unchanged, the complex one is not
    f = np.logspace(6, np.log10(4e9), 200)
    h = response.two_pole(f, ZT0, F0, Q) * np.exp(-2j * np.pi * f * 50e-12)
    assert response.fit_magnitude(f, h, 4e9) == pytest.approx((ZT0, F0, Q), rel=1e-6)
    assert response.fit_two_pole(f, h, 4e9)[2] > 1.2 * Q


def test_fit_magnitude_refuses_one_pole():
    f = np.logspace(6, np.log10(4e9), 200)
    with pytest.raises(ValueError):
        response.fit_magnitude(f, ZT0 / (1 + 1j * f / 1e9), 4e9)


@pytest.mark.parametrize("f, h", [
    ([1e6, 1e7, 1e8], [1000, np.nan, 900]),
    ([1e6, 1e7], [1000, 990]),
    ([], []),
])
def test_fit_two_pole_refuses_garbled_input(f, h):
    with pytest.raises(ValueError):
        response.fit_two_pole(np.array(f), np.array(h, dtype=complex), 1e9)


def test_loop_corner():
    f = np.logspace(2, 8, 601)
    loop = 20 / (1 + 1j * f / 20e3)
    assert response.loop_corner(f, loop) == pytest.approx(20e3 * math.sqrt(20**2 - 1), rel=0.01)


def test_loop_corner_needs_a_crossing():
    f = np.logspace(2, 8, 601)
    with pytest.raises(ValueError):
        response.loop_corner(f, 0.5 / (1 + 1j * f / 20e3))


# limiter

def test_fit_tanh_recovers_parameters():
    vin = np.linspace(-1, 1, 201)
    vout = limiter.limit(vin - 2e-3, 0.8, 0.3) - 1e-3
    assert limiter.fit_tanh(vin, vout) == pytest.approx((0.8, 0.3, 2e-3, -1e-3), rel=1e-6)


def test_fit_tanh_refuses_a_line():
    vin = np.linspace(-1, 1, 201)
    with pytest.raises(ValueError, match="sweep reaches"):
        limiter.fit_tanh(vin, 0.5 * vin)


def test_limit_never_exceeds_vlim():
    v = np.linspace(-100, 100, 10001)
    assert np.abs(limiter.limit(v, 5.0, 0.3)).max() <= 0.3
    assert limiter.limit(1e-6, 5.0, 0.3) == pytest.approx(5e-6)


# noise

@pytest.mark.parametrize("f_max", [1e3, 5e6, 1.75e9, 1e10])
def test_white_density_averages_to_itself(f_max):
    f = np.logspace(3, 10, 701)
    s = np.full(f.size, (10e-12) ** 2)
    assert noise.average_density(f, s, f_max) == pytest.approx(10e-12, rel=1e-9)


def test_f_squared_averages_to_a_third_of_band_edge_power():
    f, k, band = np.logspace(3, 10, 701), 1e-40, 1.75e9
    assert noise.average_density(f, k * f**2, band) == pytest.approx(math.sqrt(k * band**2 / 3),
                                                                      rel=5e-3)


def test_rms_of_white_noise():
    f = np.logspace(3, 10, 701)
    assert noise.rms(f, np.full(f.size, 1e-22), 1e9) == pytest.approx(math.sqrt(1e-13), rel=1e-9)


def test_refer_divides_by_gain_squared():
    assert noise.refer(4e-16, 2.0) == pytest.approx(1e-16)
    assert noise.refer(4e-16, 2j) == pytest.approx(1e-16)


def test_total_adds_powers():
    assert np.allclose(noise.total(np.array([1.0, 2.0]), np.array([3.0, 4.0])), [4.0, 6.0])
    with pytest.raises(ValueError):
        noise.total(np.ones(2), np.ones(3))


def test_short_grid_raises():
    f = np.logspace(3, 9, 601)
    with pytest.raises(ValueError, match="short of f_max"):
        noise.average_density(f, np.ones(f.size), 1.75e9)


# mismatch

def test_pelgrom_sigmas():
    assert mismatch.sigma_vt(1e-6, 1e-6, mismatch.A_VT_NMOS) == pytest.approx(3.9e-3)
    assert mismatch.sigma_vt(4e-6, 1e-6, mismatch.A_VT_PMOS) == pytest.approx(1.1e-3)
    assert mismatch.sigma_pair(1e-3) == pytest.approx(math.sqrt(2) * 1e-3)
    assert mismatch.sigma_rel_resistor(2e-6, 8e-6, 0.01e-6) == pytest.approx(0.0025)


def test_rss_uses_magnitudes():
    assert mismatch.rss([(1.0, 3e-3), (2.0, 2e-3)]) == pytest.approx(5e-3)
    assert mismatch.rss([(3 + 4j, 1e-3), (-1.0, 0.0)]) == pytest.approx(5e-3)
    assert mismatch.two_sigma([(3 + 4j, 1e-3)]) == pytest.approx(10e-3)


# records

def test_q_of_ber():
    assert records.q_of_ber(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_sensitivity_known_answers():
    assert records.sensitivity(1e-6, 0.0, 1e3, 7.0) == pytest.approx(14e-6)
    assert records.sensitivity(2e-6, 0.0, 1e3, 7.0) == pytest.approx(28e-6)
    assert records.sensitivity(1e-6, 0.0, 1e3, 7.0, eye_fraction=0.5) == pytest.approx(28e-6)
    assert records.sensitivity(1e-6, -1e-3, 1e3, 7.0) == pytest.approx(16e-6)


def test_optical_dbm():
    assert records.optical_dbm(14e-6, 0.7) == pytest.approx(-20.0, abs=1e-9)


def test_prbs7_is_the_benches_pattern():
    assert np.array_equal(records.prbs(7), bench_prbs.prbs7())
    assert records.longest_run(records.prbs(7)) == 7


def test_prbs15():
    bits = records.prbs(15)
    assert bits.dtype == np.int8 and bits.size == 32767
    assert np.count_nonzero(bits) == 16384
    assert records.longest_run(bits) == 15
    assert np.array_equal(bits[15:], bits[:-15] ^ bits[1:-14])  # x^15 + x^14 + 1


def test_longest_run_is_cyclic():
    assert records.longest_run([1, 1, 0, 1, 0, 1, 1]) == 4
    assert records.longest_run([0, 0, 0]) == 3


def test_droop():
    expected = 100 * (1 - math.exp(-2 * math.pi * 400e3 * 15 / 1.25e9))
    assert records.droop_pct(400e3, math.inf, 15, 1.25e9) == pytest.approx(expected, rel=1e-12)
    assert records.droop_pct(400e3, math.inf, 15, 1.25e9) == pytest.approx(3.0, abs=0.05)


def test_droop_of_the_floored_loop():
    # L0 = 9: nine tenths of a step can droop, at the closed-loop pole f_c = f_hp sqrt(10/8)
    f_c = 400e3 * math.sqrt(10 / 8)
    expected = 100 * 0.9 * (1 - math.exp(-2 * math.pi * f_c * 15 / 1.25e9))
    assert records.droop_pct(400e3, 9.0, 15, 1.25e9) == pytest.approx(expected, rel=1e-12)
    assert records.droop_pct(400e3, 9.0, 1e9, 1.25e9) == pytest.approx(90.0, rel=1e-12)


def test_waveform_levels_and_edges():
    bits, rate, edge = np.array([0, 1, 1, 0]), 2.5e9, 80e-12
    t, i = records.waveform(bits, rate, 100e-6, samples_per_bit=40, edge=edge)
    assert t.size == 161 and t[-1] == pytest.approx(4 / rate)
    assert i[0] == pytest.approx(50e-6)
    centres = np.interp((np.arange(4) + 0.5) / rate, t, i)
    assert np.allclose(centres, 100e-6 * bits, rtol=0, atol=1e-18)
    assert np.interp(1 / rate + edge / 2, t, i) == pytest.approx(50e-6)
    _, zero_mean = records.waveform(bits, rate, 100e-6, samples_per_bit=40, edge=edge,
                                    average=False)
    assert np.allclose(zero_mean, i - 50e-6, rtol=0, atol=1e-18)


def test_expm_known_matrices():
    rotation = records._expm(np.array([[0.0, -3.0], [3.0, 0.0]]))
    assert np.allclose(rotation, [[math.cos(3), -math.sin(3)], [math.sin(3), math.cos(3)]],
                       rtol=0, atol=1e-13)
    assert np.allclose(records._expm(np.array([[0.0, 5.0], [0.0, 0.0]])), [[1, 5], [0, 1]])
    rng = np.random.default_rng(1)
    m = rng.standard_normal((4, 4)) * 3
    values, vectors = np.linalg.eig(m)
    expected = (vectors @ np.diag(np.exp(values)) @ np.linalg.inv(vectors)).real
    assert np.allclose(records._expm(m), expected, rtol=1e-10, atol=0)


def test_step_settles_to_zt0():
    t, v = step(F0, 1.0, Q)
    assert v[0] == 0.0
    assert v[-1] == pytest.approx(ZT0 * 1e-6, rel=1e-3)


def test_butterworth_rise_time():
    t, v = step(F0, 1.0, BUTTERWORTH)
    x = np.linspace(0, 10, 100001)
    y = step_response(BUTTERWORTH, x)
    closed_form = (crossing(x, y, 0.9) - crossing(x, y, 0.1)) / (2 * np.pi * F0)
    assert closed_form * 2 * np.pi * F0 == pytest.approx(2.148, abs=1e-3)
    rise = crossing(t, v, 0.9e-3) - crossing(t, v, 0.1e-3)
    assert rise == pytest.approx(closed_form, rel=0.02)


def test_q_one_overshoot():
    _, v = step(F0, 1.0, 1.0)
    assert v.max() / (ZT0 * 1e-6) - 1 == pytest.approx(math.exp(-math.pi / math.sqrt(3)), abs=1e-3)


def test_highpass_decay_after_a_step():
    f_hp = 10e6
    t, v = step(F0, f_hp, Q, periods=100, per_period=20)  # 50 ns
    k1, k2 = np.searchsorted(t, [20e-9, 40e-9])
    assert v[k1] > v[k2] > 0
    tau = (t[k2] - t[k1]) / math.log(v[k1] / v[k2])
    assert tau == pytest.approx(1 / (2 * np.pi * f_hp), rel=0.01)


def test_respond_sine_matches_zt():
    f, f_hp = 1e9, 50e6
    t = np.arange(100001) * 1e-12
    v = records.respond(t, 1e-6 * np.sin(2 * np.pi * f * t), ZT0, F0, Q, f_hp, math.inf)
    late = t > 80e-9
    basis = np.stack([np.sin(2 * np.pi * f * t[late]), np.cos(2 * np.pi * f * t[late])], axis=1)
    re, im = np.linalg.lstsq(basis, v[late] / 1e-6, rcond=None)[0]
    assert complex(re, im) == pytest.approx(response.zt(f, ZT0, F0, Q, f_hp, math.inf), rel=1e-3)


def test_respond_limits_at_vlim():
    t = np.arange(2001) * 1e-12
    i = np.where(t > 0, 1e-3, 0.0)
    out = records.respond(t, i, ZT0, F0, Q, 1e3, math.inf, gain=2.0, vlim=0.3)
    assert np.abs(out).max() <= 0.3
    assert out[-1] == pytest.approx(0.3 * math.tanh(1.0 / 0.3), rel=1e-3)


# eye

SPB, RATE, A = 32, 2.5e9, 0.1
PRBS7 = np.tile(records.prbs(7), 2)


def delayed_nrz(bits, delay_bits):
    n = np.arange(bits.size * SPB + 1)
    k = np.clip(np.floor(n / SPB - delay_bits).astype(int), 0, bits.size - 1)
    return n / (RATE * SPB), A * (2.0 * bits[k] - 1)


def test_eye_of_delayed_ideal_nrz():
    t, v = delayed_nrz(PRBS7, 0.37)
    opening, phase = records.eye_opening(t, v, RATE, PRBS7)
    assert opening == pytest.approx(2 * A)
    assert phase * RATE == pytest.approx(0.87, abs=1 / SPB)


def test_eye_with_a_wrong_bit_is_closed():
    # the wrong one sits at the zeros' level: the inner height falls to 0
    sent = PRBS7.copy()
    sent[50] ^= 1
    t, v = delayed_nrz(sent, 0.37)
    assert records.eye_opening(t, v, RATE, PRBS7)[0] == pytest.approx(0.0, abs=1e-12)


def test_eye_with_a_wrong_one_and_zero_is_negative():
    sent = PRBS7.copy()
    sent[[50, 48]] ^= 1
    assert PRBS7[50] != PRBS7[48]
    t, v = delayed_nrz(sent, 0.37)
    assert records.eye_opening(t, v, RATE, PRBS7)[0] == pytest.approx(-2 * A)


def test_eye_of_one_pole_lowpass():
    # exact one-pole response, tau = 0.2 bit, to an ideal NRZ of +-A: the worst one is a single
    # one after a long run of zeros, sampled at the end of its bit: A - 2 A exp(-T/tau)
    tau = 0.2 / RATE
    levels = A * (2.0 * np.repeat(PRBS7, SPB) - 1)
    decay = math.exp(-1 / (RATE * SPB * tau))
    v = np.empty(levels.size + 1)
    v[0] = -A
    for n, level in enumerate(levels):
        v[n + 1] = level + (v[n] - level) * decay
    t = np.arange(v.size) / (RATE * SPB)
    opening, phase = records.eye_opening(t, v, RATE, PRBS7, skip_bits=16)
    assert opening == pytest.approx(2 * A * (1 - 2 * math.exp(-5)), rel=0.01)
    assert phase * RATE == pytest.approx(1.0)


def test_model_eye_of_a_wide_receiver_is_open():
    t, i = records.waveform(PRBS7, RATE, 20e-6)
    v = records.respond(t, i, ZT0, 20e9, BUTTERWORTH, 1e3, math.inf)
    opening, _ = records.eye_opening(t, v, RATE, PRBS7, skip_bits=16)
    assert opening == pytest.approx(ZT0 * 20e-6, rel=0.01)


# garbled or missing input

NAN3 = np.array([0.0, np.nan, 1.0])
GRID = np.arange(64) * 1e-11


@pytest.mark.parametrize("call", [
    lambda: response.bw_from_samples([], []),
    lambda: response.bw_from_samples([1e6, 1e7, 1e8], NAN3),
    lambda: response.loop_corner([1e3, 1e4, 1e5], NAN3),
    lambda: response.bw_two_pole(F0, 0.0),
    lambda: limiter.fit_tanh([], []),
    lambda: limiter.fit_tanh(np.linspace(-1, 1, 11), np.where(np.arange(11) == 3, np.nan, 0.3)),
    lambda: noise.average_density([], [], 1e9),
    lambda: noise.average_density([1e3, 1e6, 1e9], NAN3, 1e9),
    lambda: noise.rms([1e3, 1e6, 1e9], [1.0, 1.0], 1e9),
    lambda: noise.refer(np.nan, 2.0),
    lambda: noise.total(),
    lambda: mismatch.sigma_vt(0.0, 1e-6, mismatch.A_VT_NMOS),
    lambda: mismatch.sigma_vt(np.nan, 1e-6, mismatch.A_VT_NMOS),
    lambda: mismatch.rss([]),
    lambda: mismatch.rss([(1.0, np.nan)]),
    lambda: records.prbs(9),
    lambda: records.longest_run([]),
    lambda: records.longest_run([0, 2, 1]),
    lambda: records.waveform([], RATE, 1e-6),
    lambda: records.waveform([0, 1], RATE, 1e-6, edge=1e-9),
    lambda: records.respond([], [], ZT0, F0, Q, 1e3, 9.0),
    lambda: records.respond(GRID, np.where(GRID > 1e-10, np.nan, 0.0), ZT0, F0, Q, 1e3, 9.0),
    lambda: records.respond(GRID ** 1.01, np.zeros(64), ZT0, F0, Q, 1e3, 9.0),
    lambda: records.respond(GRID, np.zeros(64), ZT0, F0, Q, 1e3, 9.0, gain=2.0),
    lambda: records.eye_opening([], [], RATE, [0, 1]),
    lambda: records.eye_opening(GRID, np.zeros(64), RATE, []),
    lambda: records.eye_opening(GRID, np.full(64, np.nan), RATE, [0, 1]),
    lambda: response.loop_poles(F_HP, 1.0),
    lambda: response.loop_poles(F_HP, 0.5),
    lambda: response.loop_poles(F_HP, -9.0),
    lambda: response.loop_poles(F_HP, np.nan),
    lambda: response.loop_poles(-F_HP, 9.0),
    lambda: response.loop_poles(np.nan, 9.0),
    lambda: response.dc_loop(1e3, F_HP, np.nan),
    lambda: response.zt(1e3, ZT0, F0, Q, F_HP, 1.0),
    lambda: records.respond(GRID, np.zeros(64), ZT0, F0, Q, 1e3, np.nan),
    lambda: records.respond(GRID, np.zeros(64), ZT0, F0, Q, 1e3, 0.9),
    lambda: records.respond(GRID, np.zeros(64), ZT0, F0, Q, -1e3, 9.0),
    lambda: records.droop_pct(400e3, 1.0, 15, 1.25e9),
    lambda: records.droop_pct(400e3, np.nan, 15, 1.25e9),
    lambda: records.q_of_ber(0.0),
    lambda: records.sensitivity(np.nan, 0.0, 1e3, 7.0),
    lambda: records.sensitivity(1e-6, 0.0, 1e3, 7.0, eye_fraction=0.0),
    lambda: records.optical_dbm(0.0),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
