"""Post script of the supply and overload benches: python -m lnameas.robust BENCH."""

import sys

import numpy as np

from . import post, rf
from .post import PostError

# ripple: the supply source's AC of 1 sits ahead of the lead; high range, then low.
RIPPLE_FILES = (("hi", "ripple_hi.raw"), ("lo", "ripple_lo.raw"))
RIPPLE_FREQ = "frequency"
RIPPLE_SOURCE = "v(xsup.lead)"
RIPPLE_VDD = "v(vdd_pin)"
RIPPLE_OUT = "v(rfout)"
RIPPLE_BAND = (10e6, 2e9)     # Hz

# recovery: a -50 dBm tone throughout, the burst on top of it at the same
# frequency; the burst's envelope is BURST at half height.
RECOVERY_FILE = "recovery.raw"
RECOVERY_BURST = (16e-9, 18e-9)               # s
RECOVERY_LONG_FILE = "recovery_long.raw"
RECOVERY_LONG_BURST = (16e-9, 66e-9)          # s
RECOVERY_TIME = "time"
RECOVERY_IN = "v(rfin)"
RECOVERY_OUT = "v(rfout)"
RECOVERY_C1 = "v(xlna.c1)"
RECOVERY_IC = post.STARTUP_IC
RECOVERY_SMALL = (7e-9, 63)   # s and periods: the small-signal window, 8 ns
RECOVERY_EDGE = 0.5e-9        # s kept clear ahead of the burst's half height
RECOVERY_DELAY = 10e-9        # s from the burst's end to the measured window
RECOVERY_PERIODS = 16         # periods of the measured window, about 2 ns
RECOVERY_STEP_PERIODS = 8     # periods of each window in the long run's scan
RECOVERY_GAIN_DB = 1.0        # dB, band of a recovered gain
RECOVERY_CURRENT = 0.05       # share, band of a recovered mean current

# brownout: the supply and RANGE are interrupted together, the lead behind
# the source. The interruption is found on the source's own waveform.
BROWNOUT_FILE = "brownout.raw"
BROWNOUT_TIME = "time"
BROWNOUT_IDD = "i(vdd)"
BROWNOUT_IC = post.STARTUP_IC
BROWNOUT_SOURCE = "v(lead)"
BROWNOUT_CLAMP_GATE = "v(xlna.xesd.trig)"   # the supply clamp's gate
BROWNOUT_BEFORE = 0.5e-6     # s of steady supply read before the interruption
BROWNOUT_AFTER = (1.0e-6, 1.1e-6)      # s from the return
BROWNOUT_FLAT = 1e-3         # V, the source counts as steady within this


def tone_dft(t, v, f0, t_start, periods):
    """Amplitude of the f0 component of v by a single-bin DFT over whole periods.

    The window runs from t_start for the given number of periods of f0. The
    waveform is resampled linearly onto 64 points a period (ngspice's steps
    are not uniform), so no step in the window may exceed a tenth of a period.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise PostError("tone_dft: time and values differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PostError("tone_dft: NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise PostError("tone_dft: time is not increasing")
    if not (f0 > 0 and int(periods) == periods and periods >= 1):
        raise PostError(f"tone_dft: needs f0 > 0 and a whole number of periods, not {periods}")
    t_stop = t_start + periods / f0
    # a window that ends on the run's last point may overshoot it by rounding
    slack = 1e-9 / f0
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise PostError(f"tone_dft: window {t_start:.6g}..{t_stop:.6g} s is outside the data "
                        f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = t[(t > t_start) & (t < t_stop)]
    steps = np.diff(np.concatenate(([t_start], inside, [t_stop])))
    if np.max(steps) * f0 > 0.1:
        raise PostError(f"tone_dft: a time step of {np.max(steps):.3g} s is over a tenth "
                        f"of a period")
    # ngspice may repeat a time point at a breakpoint: keep the last one
    keep = np.append(np.diff(t) > 0, True)
    count = 64 * int(periods)
    grid = t_start + np.arange(count) / (64 * f0)
    samples = np.interp(grid, t[keep], v[keep])
    return float(2.0 * abs(np.mean(samples * np.exp(-2j * np.pi * f0 * (grid - t_start)))))


def tone_gain_db(t, v_in, v_out, t_start, periods):
    """Gain of the F0 tone from v_in to v_out over one window."""
    a_in = tone_dft(t, v_in, post.F0, t_start, periods)
    a_out = tone_dft(t, v_out, post.F0, t_start, periods)
    return float(rf.gain_db(a_out, a_in))


def bench_ripple():
    figures = []
    for tag, file_name in RIPPLE_FILES:
        freq, source, vdd, out = post.load(file_name, RIPPLE_FREQ, RIPPLE_SOURCE,
                                           RIPPLE_VDD, RIPPLE_OUT)
        f_band, ratio = rf.band(freq, rf.gain_db(out, source), *RIPPLE_BAND)
        worst = int(np.argmax(ratio))
        figures.append((f"ripple_{tag}_db", float(ratio[worst])))
        figures.append((f"ripple_{tag}_mhz", f_band[worst] / 1e6))
        if tag == "hi":
            # the supply pin over the whole sweep shows the lead's resonance
            vdd_db = rf.gain_db(vdd, source)
            figures.append(("vdd_peak_db", rf.worst(vdd_db, "max")))
            figures.append(("vdd_peak_mhz", freq[int(np.argmax(vdd_db))] / 1e6))
    return figures


def recovery_figures(file_name, burst):
    """Small-signal gain, gain and Q1's current after the burst, Q1's peak VCE."""
    t, v_in, v_out, collector, ic = post.load(file_name, RECOVERY_TIME, RECOVERY_IN,
                                              RECOVERY_OUT, RECOVERY_C1, RECOVERY_IC)
    small_start, small_periods = RECOVERY_SMALL
    if small_start + small_periods / post.F0 > burst[0] - RECOVERY_EDGE:
        raise PostError("recovery: the small-signal window reaches into the burst's edge")
    small = tone_gain_db(t, v_in, v_out, small_start, small_periods)
    after = tone_gain_db(t, v_in, v_out, burst[1] + RECOVERY_DELAY, RECOVERY_PERIODS)
    ic_small = rf.mean(t, ic, small_start, burst[0])
    return t, v_in, v_out, ic, ic_small, small, [
        ("gain_small_db", small),
        ("gain_after_db", after),
        ("recovery_db", after - small),
        ("ic_small_ua", post.STARTUP_IC_SIGN * ic_small * 1e6),
        ("vce_peak_v", rf.peak(t, collector - v_in, t[0], t[-1])),
    ]


def bench_recovery():
    return recovery_figures(RECOVERY_FILE, RECOVERY_BURST)[-1]


def settled_after(starts, inside):
    """The first window start after which every window is inside its band."""
    outside = np.nonzero(~np.asarray(inside))[0]
    if outside.size == len(starts):
        raise PostError("recovery_long: no window is inside its band")
    if outside.size and outside[-1] == len(starts) - 1:
        raise PostError("recovery_long: the last window is still outside its band")
    return starts[outside[-1] + 1] if outside.size else starts[0]


def bench_recovery_long():
    burst = RECOVERY_LONG_BURST
    t, v_in, v_out, ic, ic_small, small, figures = recovery_figures(RECOVERY_LONG_FILE, burst)
    window = RECOVERY_STEP_PERIODS / post.F0
    starts = np.arange(burst[1], t[-1] - window, window)
    if starts.size < 2:
        raise PostError("recovery_long: the run ends too soon after the burst")
    gains = np.array([tone_gain_db(t, v_in, v_out, start, RECOVERY_STEP_PERIODS)
                      for start in starts])
    currents = np.array([rf.mean(t, ic, start, start + window) for start in starts])
    gain_done = settled_after(starts, np.abs(gains - small) <= RECOVERY_GAIN_DB)
    current_done = settled_after(starts, np.abs(currents / ic_small - 1) <= RECOVERY_CURRENT)
    sign = post.STARTUP_IC_SIGN
    return figures + [
        ("gain_recovery_ns", (gain_done - burst[1]) * 1e9),
        ("current_recovery_ns", (current_done - burst[1]) * 1e9),
        ("ic_max_ua", sign * np.max(currents) * 1e6),
        ("ic_min_ua", sign * np.min(currents) * 1e6),
    ]


def interruption(t, source):
    """Start and end of the supply's one interruption: the first point that
    leaves the final supply level and the last point off it."""
    level = source[-1]
    off = np.nonzero(np.abs(source - level) > BROWNOUT_FLAT)[0]
    if off.size == 0:
        raise PostError("brownout: the supply is never interrupted")
    if off[0] == 0:
        raise PostError("brownout: the supply is off its final level from the start")
    return t[off[0] - 1], t[off[-1] + 1]


def bench_brownout():
    t, idd, ic, source, clamp_gate = post.load(BROWNOUT_FILE, BROWNOUT_TIME, BROWNOUT_IDD,
                                               BROWNOUT_IC, BROWNOUT_SOURCE,
                                               BROWNOUT_CLAMP_GATE)
    dip_start, dip_end = interruption(t, source)
    before = (dip_start - BROWNOUT_BEFORE, dip_start)
    if before[0] < t[0]:
        raise PostError("brownout: the interruption starts too soon to read Q1 before it")
    ic_before = rf.mean(t, ic, *before)
    ic_after = rf.mean(t, ic, dip_end + BROWNOUT_AFTER[0], dip_end + BROWNOUT_AFTER[1])
    if ic_before == 0:
        raise PostError("brownout: Q1 carries no current before the interruption")
    sign = post.STARTUP_IC_SIGN
    return [
        ("depth_v", float(np.min(source))),
        ("interrupted_ns", (dip_end - dip_start) * 1e9),
        ("idd_before_ma", -rf.mean(t, idd, *before) * 1e3),
        ("idd_peak_ma", rf.peak(t, -idd, dip_start, t[-1]) * 1e3),
        ("ic_before_ua", sign * ic_before * 1e6),
        ("ic_peak_ua", sign * rf.peak(t, sign * ic, dip_start, t[-1]) * 1e6),
        ("ic_after_ua", sign * ic_after * 1e6),
        ("ic_change_pct", 100.0 * (ic_after / ic_before - 1.0)),
        ("clamp_gate_peak_v", rf.peak(t, clamp_gate, dip_start, t[-1])),
    ]


BENCHES = {
    "ripple": bench_ripple,
    "recovery": bench_recovery,
    "recovery_long": bench_recovery_long,
    "brownout": bench_brownout,
}


if __name__ == "__main__":
    sys.exit(post.main(None, BENCHES, "lnameas.robust"))
