"""Measurements on ngspice results: RF figures, loop gain and waveforms."""

from typing import NamedTuple

import numpy as np

__all__ = [
    "MeasurementError", "BOLTZMANN",
    "worst", "band", "at", "gain_db", "s11", "s11_db", "nf_db", "mu",
    "tian_loop_gain", "LoopMargin", "loop_margin", "phase_margin_deg",
    "tone_amplitude", "peak", "peak_to_peak", "mean",
]

BOLTZMANN = 1.380649e-23  # J/K, exact in the SI

# Relative slack on sweep ends: ngspice writes 1e4 as 9.999999999999998e+03.
_EDGE_RTOL = 1e-9


class MeasurementError(ValueError):
    """A figure cannot be measured from the data given."""


def _finite(array, what):
    array = np.asarray(array)
    if array.size == 0:
        raise MeasurementError(f"{what}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: NaN or infinite values")
    return array


def _sweep(freq, values, what):
    """Check a sweep: 1-D, same length, finite, strictly increasing."""
    freq = _finite(np.asarray(freq, dtype=float), f"{what}: scale")
    values = _finite(values, f"{what}: values")
    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasurementError(
            f"{what}: scale and values differ in shape "
            f"({freq.shape} and {values.shape})")
    if freq.size > 1 and not np.all(np.diff(freq) > 0):
        raise MeasurementError(f"{what}: scale is not strictly increasing")
    return freq, values


def _interp(x, xp, fp):
    """np.interp for real or complex fp."""
    if np.iscomplexobj(fp):
        return np.interp(x, xp, fp.real) + 1j * np.interp(x, xp, fp.imag)
    return np.interp(x, xp, fp)


def _inside(freq, x):
    slack = _EDGE_RTOL * max(abs(freq[0]), abs(freq[-1]))
    return freq[0] - slack <= x <= freq[-1] + slack


def worst(values, sense):
    """The worst of real values: sense 'min' gives the least, 'max' the
    greatest."""
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasurementError("worst: complex values have no order")
    values = _finite(np.asarray(values, dtype=float), "worst")
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise MeasurementError(f"worst: sense must be 'min' or 'max', "
                           f"not {sense!r}")


def band(freq, values, f_lo, f_hi):
    """The part of a sweep within [f_lo, f_hi], as (freq, values).

    The sweep must cover the band. When an edge falls between two sweep
    points, the value at the edge itself is interpolated linearly and
    added, so that a worst case over the band sees its edges.
    """
    freq, values = _sweep(freq, values, "band")
    if not f_lo < f_hi:
        raise MeasurementError(f"band: edges out of order ({f_lo}, {f_hi})")
    if not (_inside(freq, f_lo) and _inside(freq, f_hi)):
        raise MeasurementError(
            f"band: sweep {freq[0]:.6g}..{freq[-1]:.6g} does not cover "
            f"{f_lo:.6g}..{f_hi:.6g}")
    slack = _EDGE_RTOL * abs(f_hi)
    keep = (freq >= f_lo - slack) & (freq <= f_hi + slack)
    f_band, v_band = freq[keep], values[keep]
    if f_band.size == 0 or f_band[0] > f_lo + slack:
        f_band = np.concatenate(([f_lo], f_band))
        v_band = np.concatenate(([_interp(f_lo, freq, values)], v_band))
    if f_band[-1] < f_hi - slack:
        f_band = np.concatenate((f_band, [f_hi]))
        v_band = np.concatenate((v_band, [_interp(f_hi, freq, values)]))
    return f_band, v_band


def at(freq, values, f0):
    """The value of a sweep at f0 by linear interpolation (complex allowed)."""
    freq, values = _sweep(freq, values, "at")
    if not _inside(freq, f0):
        raise MeasurementError(
            f"at: {f0:.6g} is outside the sweep {freq[0]:.6g}..{freq[-1]:.6g}")
    result = _interp(f0, freq, values)
    return complex(result) if np.iscomplexobj(values) else float(result)


def _db20(ratio, what):
    magnitude = np.abs(np.asarray(ratio))
    with np.errstate(divide="ignore", invalid="ignore"):
        result = 20.0 * np.log10(magnitude)
    if not np.all(np.isfinite(result)):
        raise MeasurementError(f"{what}: zero, NaN or infinite values")
    return result


def gain_db(v_out, v_in):
    """Voltage gain 20 log10 |v_out / v_in| in dB."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.asarray(v_out) / np.asarray(v_in)
    return _db20(ratio, "gain_db")


def s11(v_in, v_source_emf):
    """Complex input reflection S11 = 2 v_in / v_emf - 1 of a port driven by
    an EMF through a source resistance equal to the reference impedance."""
    v_emf = np.asarray(v_source_emf)
    if np.any(v_emf == 0):
        raise MeasurementError("s11: source EMF is zero")
    return 2.0 * np.asarray(v_in) / v_emf - 1.0


def s11_db(v_in, v_source_emf, z0=50.0):
    """Input reflection in dB, from an AC run where the input is driven by
    an EMF through z0 (S11 referred to z0; z0 drops out of the formula but
    the source resistance must be equal to it)."""
    if not z0 > 0:
        raise MeasurementError(f"s11_db: z0 must be positive, not {z0}")
    return _db20(s11(v_in, v_source_emf), "s11_db")


def nf_db(inoise_density, r_source, t0=290.0, source_in_deck=True):
    """IEEE noise figure in dB from ngspice's input-referred noise density.

    inoise_density: the 'inoise_spectrum' vector of .noise (V/sqrt(Hz)) with
    the EMF source as input, the source resistor r_source itself at t0.
    F = inoise^2 / (4 k t0 r_source). With source_in_deck False the source
    resistor is noiseless in the deck (noisy=0), so its 4 k t0 r_source is
    added here: F = 1 + inoise^2 / (4 k t0 r_source). Every noisy part of the deck counts,
    the load too: a load that the figure must not include has to be
    noiseless (a G element, or a resistor with noisy=0).
    """
    if not (r_source > 0 and t0 > 0):
        raise MeasurementError("nf_db: r_source and t0 must be positive")
    density = _finite(np.asarray(inoise_density, dtype=float), "nf_db")
    factor = density ** 2 / (4.0 * BOLTZMANN * t0 * r_source)
    if not source_in_deck:
        factor = factor + 1.0
    if np.any(factor < 1.0 - 1e-6):
        raise MeasurementError(
            f"nf_db: noise factor {np.min(factor):.6g} below 1: the source "
            f"resistor is not {r_source} ohm at {t0} K")
    return 10.0 * np.log10(factor)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu (seen from port 1):
    (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|),
    Delta = S11 S22 - S12 S21. mu > 1 is unconditional stability."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex)
                          for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasurementError("mu: denominator is zero")
    return _finite((1.0 - np.abs(s11) ** 2) / denominator, "mu")


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain T from Tian's double injection.

    Run 1 injects voltage (probe source AC 1, current source AC 0), run 2
    injects current (probe AC 0, current source AC 1); vx is the node
    voltage v(x), ix the probe's ngspice branch current i(vprobe).
    T = -1 / (1 - 1 / (2 (ix1 vx2 - vx1 ix2) + vx1 + ix2)); T > 0 at DC is
    negative feedback.
    """
    # Probe: 'Vprobe x y' (+ at x), 'Iinj 0 x' (into x); x may be either side.
    vx1, ix1, vx2, ix2 = (np.asarray(v, dtype=complex)
                          for v in (vx1, ix1, vx2, ix2))
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1.0 / (1.0 - 1.0 / (2.0 * (ix1 * vx2 - vx1 * ix2)
                                    + vx1 + ix2))
    return _finite(loop, "tian_loop_gain")


class LoopMargin(NamedTuple):
    """Figures of a loop gain sweep."""
    pm_deg: float     # 180 + phase of T at the crossover
    f_cross_hz: float  # first frequency where |T| falls through 1
    dc_db: float      # 20 log10 |T| at the lowest frequency of the sweep


def loop_margin(freq, loop):
    """Phase margin, crossover frequency and DC loop gain of a sweep of T.

    The crossover is the first frequency where |T| falls through 1, found
    by linear interpolation of dB against log frequency; the phase is
    unwrapped from the lowest frequency on and interpolated the same way.
    Raises if |T| starts below 1 or never falls below it, or if T is
    negative at the lowest frequency (positive feedback, reversed probe).
    """
    freq, loop = _sweep(freq, np.asarray(loop, dtype=complex), "loop_margin")
    if freq.size < 2 or freq[0] <= 0:
        raise MeasurementError(
            "loop_margin: needs at least 2 points at positive frequencies")
    level = 20.0 * np.log10(np.abs(loop))
    if not np.all(np.isfinite(level)):
        raise MeasurementError("loop_margin: |T| is zero somewhere")
    if level[0] < 0:
        raise MeasurementError(
            f"loop_margin: |T| starts below 1 ({level[0]:.3f} dB at "
            f"{freq[0]:.6g} Hz)")
    # A dominant pole below the sweep leaves T near -90 degrees at its start.
    if abs(np.angle(loop[0], deg=True)) > 135.0:
        raise MeasurementError(
            f"loop_margin: T is negative at {freq[0]:.6g} Hz: positive "
            f"feedback, or the probe is connected the wrong way round")
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise MeasurementError(
            f"loop_margin: |T| never falls below 1 up to {freq[-1]:.6g} Hz")
    k = below[0]  # level[k-1] >= 0 > level[k]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log10(freq)
    weight = level[k - 1] / (level[k - 1] - level[k])
    log_cross = log_f[k - 1] + weight * (log_f[k] - log_f[k - 1])
    phase_cross = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return LoopMargin(pm_deg=float(180.0 + phase_cross),
                      f_cross_hz=float(10.0 ** log_cross),
                      dc_db=float(level[0]))


def phase_margin_deg(freq, loop):
    """180 + phase of T (degrees) where |T| first falls through 1."""
    return loop_margin(freq, loop).pm_deg


def _window(t, v, t_start, t_stop, what):
    """Check a waveform and a window inside it; return float arrays."""
    t = _finite(np.asarray(t, dtype=float), f"{what}: time")
    v = _finite(np.asarray(v, dtype=float), f"{what}: values")
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{what}: time and values differ in shape")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError(f"{what}: time is not increasing")
    if not t_start < t_stop:
        raise MeasurementError(
            f"{what}: empty window {t_start:.6g}..{t_stop:.6g}")
    if not (_inside(t, t_start) and _inside(t, t_stop)):
        raise MeasurementError(
            f"{what}: window {t_start:.6g}..{t_stop:.6g} is outside the data "
            f"{t[0]:.6g}..{t[-1]:.6g}")
    # ngspice may repeat a time point at a breakpoint: keep the last one.
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], v[keep]


def _clip(t, v, t_start, t_stop):
    """Samples inside the window, with the edges interpolated and added."""
    inner = (t > t_start) & (t < t_stop)
    edges = np.interp([t_start, t_stop], t, v)
    return (np.concatenate(([t_start], t[inner], [t_stop])),
            np.concatenate(([edges[0]], v[inner], [edges[1]])))


def tone_amplitude(t, v, f0, t_start, t_stop):
    """Amplitude of the f0 component of v over [t_start, t_stop].

    The waveform is resampled linearly onto a uniform grid (ngspice's
    steps are not uniform) and fitted by least squares with
    a + b cos(2 pi f0 t) + c sin(2 pi f0 t); the amplitude is hypot(b, c).
    The window must hold at least 5 periods, and no time step in it may
    exceed a tenth of a period (linear resampling would lose the tone).
    """
    t, v = _window(t, v, t_start, t_stop, "tone_amplitude")
    if not f0 > 0:
        raise MeasurementError("tone_amplitude: f0 must be positive")
    periods = (t_stop - t_start) * f0
    if periods < 5:
        raise MeasurementError(
            f"tone_amplitude: window holds {periods:.3g} periods, fewer "
            f"than 5")
    t_in, _ = _clip(t, v, t_start, t_stop)
    largest_step = np.max(np.diff(t_in))
    if largest_step * f0 > 0.1:
        raise MeasurementError(
            f"tone_amplitude: time step {largest_step:.3g} s is over a "
            f"tenth of a period of {f0:.6g} Hz")
    count = int(min(max(64 * periods, 4 * t_in.size), 4_000_000))
    grid = np.linspace(t_start, t_stop, count)
    samples = np.interp(grid, t, v)
    phase = 2.0 * np.pi * f0 * (grid - t_start)
    basis = np.column_stack((np.ones_like(grid), np.cos(phase),
                             np.sin(phase)))
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(coef[1], coef[2]))


def peak(t, v, t_start, t_stop):
    """Greatest value of v over [t_start, t_stop] (edges interpolated)."""
    t, v = _window(t, v, t_start, t_stop, "peak")
    _, v_in = _clip(t, v, t_start, t_stop)
    return float(np.max(v_in))


def peak_to_peak(t, v, t_start, t_stop):
    """Greatest minus least value of v over [t_start, t_stop] (edges
    interpolated)."""
    t, v = _window(t, v, t_start, t_stop, "peak_to_peak")
    _, v_in = _clip(t, v, t_start, t_stop)
    return float(np.max(v_in) - np.min(v_in))


def mean(t, v, t_start, t_stop):
    """Time-weighted mean of v over [t_start, t_stop] by the trapezoid
    rule (edges interpolated)."""
    t, v = _window(t, v, t_start, t_stop, "mean")
    t_in, v_in = _clip(t, v, t_start, t_stop)
    area = np.sum(0.5 * (v_in[1:] + v_in[:-1]) * np.diff(t_in))
    return float(area / (t_stop - t_start))
