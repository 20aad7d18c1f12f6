"""Known answers of lnameas.rf, without ngspice."""

import numpy as np
import pytest

from lnameas import rf
from lnameas.rf import MeasurementError

K_T0 = 1.380649e-23 * 290.0


# worst

@pytest.mark.parametrize("values", [[-2.0, -5.0, 3.0], [3.0, -5.0, -2.0]])
def test_worst_min_either_order(values):
    assert rf.worst(values, "min") == -5.0


@pytest.mark.parametrize("values", [[-2.0, 7.0, 3.0], [3.0, 7.0, -2.0]])
def test_worst_max_either_order(values):
    assert rf.worst(values, "max") == 7.0


def test_worst_two_values_both_orders_both_senses():
    assert rf.worst([1.0, 2.0], "min") == 1.0
    assert rf.worst([2.0, 1.0], "min") == 1.0
    assert rf.worst([1.0, 2.0], "max") == 2.0
    assert rf.worst([2.0, 1.0], "max") == 2.0


@pytest.mark.parametrize("values, sense", [
    ([], "min"), ([1.0, float("nan")], "max"), ([1.0], "least"),
    ([1j, 2.0], "max")])
def test_worst_refuses(values, sense):
    with pytest.raises(MeasurementError):
        rf.worst(values, sense)


# band and at

FREQ = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
VALS = np.array([10.0, 20.0, 30.0, 40.0, 50.0])


def test_band_on_points():
    f, v = rf.band(FREQ, VALS, 2e9, 4e9)
    np.testing.assert_allclose(f, [2e9, 3e9, 4e9])
    np.testing.assert_allclose(v, [20.0, 30.0, 40.0])


def test_band_interpolates_edges_between_points():
    f, v = rf.band(FREQ, VALS, 1.5e9, 3.5e9)
    np.testing.assert_allclose(f, [1.5e9, 2e9, 3e9, 3.5e9])
    np.testing.assert_allclose(v, [15.0, 20.0, 30.0, 35.0])
    f, v = rf.band(FREQ, VALS, 2.2e9, 2.7e9)
    np.testing.assert_allclose(v, [22.0, 27.0])


def test_band_worst_sees_the_right_edge():
    # Least at the low edge of one band, greatest at the high edge.
    f, v = rf.band(FREQ, VALS, 1.5e9, 3.5e9)
    assert rf.worst(v, "min") == pytest.approx(15.0)
    assert rf.worst(v, "max") == pytest.approx(35.0)


def test_band_accepts_ngspice_rounding_of_the_end():
    freq = FREQ.copy()
    freq[-1] = 4.999999999999999e9
    f, v = rf.band(freq, VALS, 4e9, 5e9)
    assert v[-1] == pytest.approx(50.0)


@pytest.mark.parametrize("f_lo, f_hi", [
    (0.5e9, 3e9), (2e9, 6e9), (4e9, 2e9), (3e9, 3e9)])
def test_band_refuses_uncovered_or_swapped(f_lo, f_hi):
    with pytest.raises(MeasurementError):
        rf.band(FREQ, VALS, f_lo, f_hi)


def test_band_refuses_unsorted_sweep():
    with pytest.raises(MeasurementError):
        rf.band(FREQ[::-1], VALS, 2e9, 4e9)


def test_at_interpolates_complex():
    value = rf.at([1e9, 2e9], [1 + 1j, 3 - 1j], 1.5e9)
    assert value == pytest.approx(2 + 0j)
    assert rf.at(FREQ, VALS, 4.25e9) == pytest.approx(42.5)
    assert rf.at(FREQ, VALS, 5e9) == pytest.approx(50.0)


@pytest.mark.parametrize("f0", [0.9e9, 5.1e9])
def test_at_refuses_outside(f0):
    with pytest.raises(MeasurementError):
        rf.at(FREQ, VALS, f0)


# gain, S11, noise figure

def test_gain_db():
    assert rf.gain_db(10.0, 1.0) == pytest.approx(20.0)
    assert rf.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert rf.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.gain_db(3j, -3.0) == pytest.approx(0.0)


def test_gain_db_refuses_zero_input():
    with pytest.raises(MeasurementError):
        rf.gain_db(1.0, 0.0)


@pytest.mark.parametrize("z_in, expected", [(100.0, 1 / 3), (25.0, -1 / 3),
                                            (50.0, 0.0)])
@pytest.mark.parametrize("emf", [1.0, 2.0])
def test_s11_of_a_load_driven_through_50_ohm(z_in, expected, emf):
    v_in = emf * z_in / (z_in + 50.0)
    assert rf.s11(v_in, emf) == pytest.approx(expected, abs=1e-12)
    if expected:
        assert rf.s11_db(v_in, emf) == pytest.approx(-9.5424, abs=1e-4)


def test_nf_of_known_noise_factors():
    r_s = 50.0
    density = np.sqrt(4 * K_T0 * r_s * np.array([1.0, 2.0, 10.0]))
    np.testing.assert_allclose(rf.nf_db(density, r_s), [0.0, 3.0103, 10.0],
                               atol=1e-4)
    # The same density read against a wrong source resistance.
    assert rf.nf_db(density[1], 25.0) == pytest.approx(6.0206, abs=1e-4)


def test_nf_refuses_noise_factor_below_1():
    density = np.sqrt(4 * K_T0 * 50.0 * 2.0)
    with pytest.raises(MeasurementError):
        rf.nf_db(density, 100.0 * 2.0)


def test_nf_refuses_nan():
    with pytest.raises(MeasurementError):
        rf.nf_db([1e-9, float("nan")], 50.0)


# mu

@pytest.mark.parametrize("a", [0.5, 10 ** (-3 / 20), 0.9])
def test_mu_of_matched_attenuator(a):
    assert rf.mu(0.0, a, a, 0.0) == pytest.approx(1.0 / a ** 2)


def test_mu_asymmetric_by_hand():
    s11, s12, s21, s22 = 0.5, 0.1, 2.0, 0.2j
    # Delta = 0.5 * 0.2j - 0.1 * 2 = -0.2 + 0.1j
    # port 1: conj(S11) Delta = -0.1 + 0.05j; |S22 - that| = |0.1 + 0.15j|
    #   mu = 0.75 / (sqrt(0.0325) + 0.2) = 1.972243
    assert rf.mu(s11, s12, s21, s22) == pytest.approx(1.972243, abs=1e-6)
    # ports swapped: conj(S22) Delta = 0.02 + 0.04j; |S11 - that| =
    #   |0.48 - 0.04j| = sqrt(0.232); mu' = 0.96 / (sqrt(0.232) + 0.2)
    assert rf.mu(s22, s21, s12, s11) == pytest.approx(1.408319, abs=1e-6)


def test_mu_over_a_sweep():
    values = rf.mu([0.0, 0.5], [0.5, 0.1], [0.5, 2.0], [0.0, 0.2j])
    np.testing.assert_allclose(values, [4.0, 1.972243], atol=1e-6)


# loop gain

@pytest.mark.parametrize("gain", [10.0, 3 - 4j, 0.5])
def test_tian_on_an_ideal_unilateral_loop(gain):
    # x is driven by an ideal source -A v(y); y has infinite impedance.
    # Run 1 (probe 1 V): v(x) = A / (1 + A), no probe current.
    # Run 2 (1 A into x): the ideal source takes it all, v(x) = 0.
    loop = rf.tian_loop_gain(gain / (1 + gain), 0.0, 0.0, 0.0)
    assert loop == pytest.approx(gain)


def _poles(freq, t0, poles):
    s = 2j * np.pi * np.asarray(freq)
    loop = t0 * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def test_phase_margin_two_poles():
    w1, w2, t0 = 1e6, 1e8, 50.0
    freq = np.logspace(3, 10, 1401)
    # |T| = 1: x = w^2 solves x^2/(w1 w2)^2 + x (1/w1^2 + 1/w2^2) + 1 - T0^2
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - t0 ** 2
    w_c = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(w_c / w1) + np.arctan(w_c / w2))
    margin = rf.loop_margin(freq, _poles(freq, t0, [w1, w2]))
    assert margin.pm_deg == pytest.approx(pm, abs=0.01)
    assert pm == pytest.approx(66.79, abs=0.01)
    assert margin.f_cross_hz == pytest.approx(w_c / (2 * np.pi), rel=1e-4)
    assert margin.dc_db == pytest.approx(20 * np.log10(t0), abs=1e-3)
    assert rf.phase_margin_deg(freq, _poles(freq, t0, [w1, w2])) \
        == margin.pm_deg


def test_phase_margin_single_pole():
    freq = np.logspace(2, 9, 701)
    margin = rf.loop_margin(freq, _poles(freq, 10.0, [1e5]))
    # crossover at w = 1e5 sqrt(99): PM = 180 - atan(sqrt(99))
    assert margin.pm_deg == pytest.approx(95.739, abs=0.01)


def test_phase_margin_negative_beyond_minus_180():
    freq = np.logspace(3, 9, 1201)
    margin = rf.loop_margin(freq, _poles(freq, 100.0, [1e6, 1e6, 1e6]))
    w_c = 1e6 * np.sqrt(100 ** (2 / 3) - 1)
    pm = 180 - 3 * np.degrees(np.arctan(w_c / 1e6))
    assert pm == pytest.approx(-52.7, abs=0.1)
    assert margin.pm_deg == pytest.approx(pm, abs=0.02)


@pytest.mark.parametrize("t0, poles", [
    (0.5, [1e6]),        # starts below 1
    (10.0, []),          # never crosses
    (10.0, [1e12]),      # crosses above the sweep
    (-10.0, [1e6]),      # positive feedback
])
def test_phase_margin_refuses(t0, poles):
    freq = np.logspace(3, 9, 601)
    with pytest.raises(MeasurementError):
        rf.loop_margin(freq, _poles(freq, t0, poles))


# waveforms

F0 = 7.875e9
PERIOD = 1 / F0


def _uneven_time(periods, seed, lo=1 / 200, hi=1 / 60):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, int(periods / lo) + 10) * PERIOD
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tone_amplitude_on_uneven_steps(seed):
    t = _uneven_time(30, seed)
    assert np.ptp(np.diff(t)) > PERIOD / 200   # the steps are uneven
    v = 0.3 + 0.0123 * np.cos(2 * np.pi * F0 * t + 0.7)
    amplitude = rf.tone_amplitude(t, v, F0, 3.3 * PERIOD, 25.7 * PERIOD)
    assert amplitude == pytest.approx(0.0123, rel=1e-3)


def test_tone_amplitude_picks_the_tone():
    t = _uneven_time(40, 4)
    v = (0.01 * np.sin(2 * np.pi * F0 * t)
         + 0.02 * np.sin(2 * np.pi * 0.5 * F0 * t))
    # 32 periods of f0, 16 of f0/2: the other tone drops out.
    amplitude = rf.tone_amplitude(t, v, F0, 4 * PERIOD, 36 * PERIOD)
    assert amplitude == pytest.approx(0.01, rel=1e-3)


def test_tone_amplitude_refuses():
    t = _uneven_time(30, 5)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="periods"):
        rf.tone_amplitude(t, v, F0, 2 * PERIOD, 6.9 * PERIOD)
    with pytest.raises(MeasurementError, match="outside"):
        rf.tone_amplitude(t, v, F0, 20 * PERIOD, 31 * PERIOD)
    with pytest.raises(MeasurementError):
        rf.tone_amplitude(t, v, F0, 20 * PERIOD, 10 * PERIOD)
    coarse = np.linspace(0, 30 * PERIOD, 121)   # 4 points a period
    with pytest.raises(MeasurementError, match="tenth"):
        rf.tone_amplitude(coarse, np.sin(2 * np.pi * F0 * coarse), F0,
                          0, 30 * PERIOD)


def test_mean_is_time_weighted():
    # 0 on 101 dense points up to 1 s, then a ramp to 1 at 2 s.
    t = np.append(np.linspace(0.0, 1.0, 101), 2.0)
    v = np.append(np.zeros(101), 1.0)
    assert rf.mean(t, v, 0.0, 2.0) == pytest.approx(0.25)
    assert rf.mean(t, v, 1.0, 2.0) == pytest.approx(0.5)
    # A window between samples uses the interpolated edges.
    assert rf.mean(t, v, 1.5, 2.0) == pytest.approx(0.75)


def test_mean_of_a_ramp_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.15, 0.7, 0.71, 1.3, 2.0])
    assert rf.mean(t, 3 * t, 0.12, 1.9) == pytest.approx(3 * 1.01)


def test_peak_to_peak_within_window_only():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.sin(2 * np.pi * t)
    v[100] = 5.0   # a spike at 1 s
    assert rf.peak_to_peak(t, v, 2.0, 10.0) == pytest.approx(2.0)
    assert rf.peak_to_peak(t, v, 0.0, 10.0) == pytest.approx(6.0)
    ramp = np.linspace(0.0, 1.0, 11)
    assert rf.peak_to_peak(ramp, ramp, 0.55, 0.95) == pytest.approx(0.4)


def test_peak_within_window_only():
    t = np.linspace(0.0, 10.0, 1001)
    v = np.sin(2 * np.pi * t)
    v[100] = 5.0   # a spike at 1 s
    assert rf.peak(t, v, 2.0, 10.0) == pytest.approx(1.0)
    assert rf.peak(t, v, 0.0, 10.0) == pytest.approx(5.0)
    ramp = np.linspace(0.0, 1.0, 11)
    assert rf.peak(ramp, ramp, 0.15, 0.95) == pytest.approx(0.95)
    assert rf.peak(ramp, -ramp, 0.15, 0.95) == pytest.approx(-0.15)


@pytest.mark.parametrize("window", [(0.5, 0.5), (0.8, 0.2), (-1.0, 0.5),
                                    (0.5, 1.5)])
def test_window_refused(window):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        rf.mean(t, t, *window)
    with pytest.raises(MeasurementError):
        rf.peak_to_peak(t, t, *window)
    with pytest.raises(MeasurementError):
        rf.peak(t, t, *window)


def test_loop_margin_accepts_a_dominant_pole_below_the_sweep():
    # T = 1000 / (s/w1) (1 + s/w2): -90 degrees at the start, crossover near
    # 1 MHz with w2 at 2 MHz, so the margin is 90 - atan(f_c / 2 MHz).
    freq = np.logspace(5, 9, 401)
    s = 2j * np.pi * freq
    w1, w2 = 2 * np.pi * 1e3, 2 * np.pi * 2e6
    loop = 1000 / ((s / w1) * (1 + s / w2))
    margin = rf.loop_margin(freq, loop)
    assert margin.pm_deg == pytest.approx(
        90 - np.degrees(np.arctan(margin.f_cross_hz / 2e6)), abs=0.2)
    with pytest.raises(MeasurementError, match="negative"):
        rf.loop_margin(freq, -1j * loop)
