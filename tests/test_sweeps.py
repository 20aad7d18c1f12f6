import math

import numpy as np
import pytest

from lnameas import sweeps
from lnameas.model_bench import ModelBenchError


def available_dbm(amplitude, r_source=50.0):
    """Available power of a matched source whose load sees this amplitude."""
    emf = 2 * amplitude
    return 10 * math.log10(emf ** 2 / (8 * r_source) / 1e-3)


# -1 dB level from a sweep

def test_p1db_from_sweep_through_expansion():
    levels = np.arange(-30.0, 1.0, 2.0)
    compression = np.where(levels < -14, 0.8, -0.25 * (levels + 14) + 0.8)
    # 0.8 - 0.25 (p + 14) = -1 at p = -6.8
    assert sweeps.p1db_from_sweep(levels, compression) == pytest.approx(-6.8, abs=1e-9)


def test_p1db_from_sweep_takes_the_first_crossing():
    levels = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    compression = np.array([0.0, -0.5, -1.5, -0.5, -3.0])
    assert sweeps.p1db_from_sweep(levels, compression) == pytest.approx(-12.5)


@pytest.mark.parametrize("compression", [[0.0, -0.2, -0.5], [-1.5, -2.0, -3.0]])
def test_p1db_from_sweep_refuses(compression):
    with pytest.raises(ModelBenchError):
        sweeps.p1db_from_sweep([-20.0, -10.0, 0.0], compression)


# third-order intercept

def two_tone_amplitudes(function, amplitude, points=4096):
    """Fundamental and lower IM3 amplitude of function(a cos 5x + a cos 6x),
    sampled over one common period."""
    phase = 2 * math.pi * np.arange(points) / points
    out = function(amplitude * (np.cos(5 * phase) + np.cos(6 * phase)))
    spectrum = np.fft.rfft(out) / (points / 2)
    return abs(spectrum[5]), abs(spectrum[4])


def test_iip3_of_a_cubic():
    a3 = 2.0
    amplitude = 1e-3
    fundamental, product = two_tone_amplitudes(lambda x: x - a3 * x ** 3, amplitude)
    iip3 = sweeps.iip3_dbm(available_dbm(amplitude), fundamental, product)
    assert iip3 == pytest.approx(available_dbm(math.sqrt(4 / (3 * a3))), abs=0.01)


def test_iip3_of_tanh_is_twice_its_knee():
    knee = 0.05
    amplitude = 1e-3
    fundamental, product = two_tone_amplitudes(
        lambda x: knee * np.tanh(x / knee), amplitude)
    iip3 = sweeps.iip3_dbm(available_dbm(amplitude), fundamental, product)
    assert iip3 == pytest.approx(available_dbm(2 * knee), abs=0.01)


def test_tones_and_products_fit_the_window():
    width = sweeps.TWO_TONE_WINDOW[1] - sweeps.TWO_TONE_WINDOW[0]
    for f in sweeps.TONES + sweeps.PRODUCTS:
        periods = f * width
        assert periods == pytest.approx(round(periods), abs=1e-6)
