"""The supply and overload post script on synthetic raw files with known
figures, and its refusals."""

from pathlib import Path

import numpy as np
import pytest

from conftest import assert_module_fails, module_figures, run_module
from lnameas import post, robust
from lnameas.raw import write_raw

F0 = post.F0


def run_robust(bench, folder):
    return run_module("lnameas.robust", bench, folder, 120)


def figures(bench, folder):
    return module_figures("lnameas.robust", bench, folder, 120)


def assert_fails(bench, folder, message):
    assert_module_fails("lnameas.robust", bench, folder, message, 120)


def uneven_time(t_stop, seed, finest=1 / 100, coarsest=1 / 40):
    """ngspice-like time points, a few dozen a period of F0."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    count = int(t_stop / (period * finest)) + 10
    steps = rng.uniform(period * finest, period * coarsest, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# single-bin DFT

def test_tone_dft_amplitude():
    t = uneven_time(12e-9, 1)
    # a DC offset and a second tone with whole periods in the window fall outside the bin
    v = 0.7 + 0.25 * np.sin(2 * np.pi * F0 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 5.875e9 * t)
    assert robust.tone_dft(t, v, F0, 2e-9, 63) == pytest.approx(0.25, rel=2e-3)
    assert robust.tone_dft(t, 2 * v, F0, 2e-9, 63) == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("start, periods, message", [
    (9e-9, 16, "outside the data"),
    (2e-9, 15.5, "whole number of periods"),
    (2e-9, 0, "whole number of periods"),
])
def test_tone_dft_bad_window_fails(start, periods, message):
    t = uneven_time(10e-9, 2)
    with pytest.raises(post.PostError, match=message):
        robust.tone_dft(t, np.sin(2 * np.pi * F0 * t), F0, start, periods)


def test_tone_dft_coarse_steps_fail():
    t = np.linspace(0, 10e-9, 400)
    with pytest.raises(post.PostError, match="tenth of a period"):
        robust.tone_dft(t, np.sin(2 * np.pi * F0 * t), F0, 2e-9, 16)


def test_tone_dft_nan_fails():
    t = uneven_time(10e-9, 3)
    v = np.sin(2 * np.pi * F0 * t)
    v[500] = np.nan
    with pytest.raises(post.PostError, match="NaN"):
        robust.tone_dft(t, v, F0, 2e-9, 16)


# ripple

# 50 points a decade, so that every decade and 10^8.7 Hz are on the grid
RIPPLE_FREQ = np.logspace(6, 10.3, 216)


def bumps(peaks):
    """-2 dB flat, plus Gaussian bumps (dB, Hz) on a log axis."""
    def level(freq):
        result = np.full(freq.shape, -2.0)
        for height, centre in peaks:
            result += (height + 2.0) * np.exp(-((np.log10(freq / centre)) / 0.05) ** 2)
        return result
    return level


def ripple_files(folder, level_hi, level_lo):
    """RFOUT over the ripple source, its level in dB a function of frequency."""
    for tag, level_of in (("hi", level_hi), ("lo", level_lo)):
        level = level_of(RIPPLE_FREQ)
        source = np.full(RIPPLE_FREQ.shape, 2.0 + 0j)
        vdd = source * 10 ** (np.where(RIPPLE_FREQ < 6e8, 0.5, -3.0) / 20)
        out = source * 10 ** (level / 20) * np.exp(-1j * RIPPLE_FREQ / 1e9)
        write_raw(Path(folder) / f"ripple_{tag}.raw",
                  {"frequency": RIPPLE_FREQ, "v(xsup.lead)": source,
                   "v(vdd_pin)": vdd, "v(rfout)": out})


@pytest.mark.parametrize("first, second", [(-0.3, -0.8), (-0.8, -0.3)])
def test_ripple_figures(tmp_path, first, second):
    # bumps at 100 MHz and 1 GHz in the band, larger ones outside it
    ripple_files(tmp_path, bumps([(first, 1e8), (second, 1e9), (3.0, 6.3096e6), (6.0, 5.0119e9)]),
                 bumps([(-1.5, 10 ** 8.7)]))
    got = figures("ripple", tmp_path)
    assert list(got) == ["ripple_hi_db", "ripple_hi_mhz", "vdd_peak_db", "vdd_peak_mhz",
                         "ripple_lo_db", "ripple_lo_mhz"]
    assert got["ripple_hi_db"] == pytest.approx(max(first, second), abs=0.02)
    assert got["ripple_hi_mhz"] == pytest.approx(100 if first > second else 1000, rel=0.05)
    assert got["ripple_lo_db"] == pytest.approx(-1.5, abs=0.02)
    assert got["ripple_lo_mhz"] == pytest.approx(10 ** 2.7, rel=0.05)
    assert got["vdd_peak_db"] == pytest.approx(0.5, abs=1e-6)


def test_ripple_band_edge_counts(tmp_path):
    # 0 dB at 1 MHz, falling 0.5 dB a decade: the band's lower edge is the worst
    ripple_files(tmp_path, lambda freq: -0.5 * np.log10(freq / 1e6), bumps([]))
    got = figures("ripple", tmp_path)
    assert got["ripple_hi_mhz"] == pytest.approx(10, rel=1e-6)
    assert got["ripple_hi_db"] == pytest.approx(-0.5, abs=1e-3)


def test_ripple_missing_file_fails(tmp_path):
    ripple_files(tmp_path, bumps([]), bumps([]))
    (tmp_path / "ripple_lo.raw").unlink()
    assert_fails("ripple", tmp_path, "ripple_lo.raw: no such raw file")


def test_ripple_missing_vector_fails(tmp_path):
    ripple_files(tmp_path, bumps([]), bumps([]))
    path = tmp_path / "ripple_hi.raw"
    path.write_text(path.read_text().replace("v(xsup.lead)", "v(lead)"))
    assert_fails("ripple", tmp_path, r"no vector 'v\(xsup.lead\)'")


def test_ripple_short_sweep_fails(tmp_path):
    for tag in ("hi", "lo"):
        write_raw(tmp_path / f"ripple_{tag}.raw",
                  {"frequency": [1e8, 1e9], "v(xsup.lead)": [1.0, 1.0],
                   "v(vdd_pin)": [1.0, 1.0], "v(rfout)": [0.5, 0.5]})
    assert_fails("ripple", tmp_path, "does not cover")


# recovery

def recovery_file(folder, gain_db, t_stop=31e-9, name="recovery.raw", burst=None,
                  ic=None, coarsest=1 / 40):
    """The tone at RFIN and RFOUT; gain_db and ic are functions of time."""
    burst = robust.RECOVERY_BURST if burst is None else burst
    t = uneven_time(t_stop, 11, coarsest=coarsest)
    envelope = np.where((t > burst[0]) & (t < burst[1]), 0.1, 1e-3)
    phase = 2 * np.pi * F0 * t
    v_in = envelope * np.sin(phase)
    v_out = 0.65 + envelope * 10 ** (gain_db(t) / 20) * np.sin(phase - 1.1)
    collector = 1.5 + 0.8 * np.exp(-((t - 17e-9) / 0.5e-9) ** 2)
    current = np.full(t.shape, 200e-6) if ic is None else ic(t)
    write_raw(Path(folder) / name,
              {"time": t, "v(rfin)": v_in, "v(rfout)": v_out, "v(xlna.c1)": collector,
               "i(l.xlna.xcoils.l1)": current})


def short_gain(after_db, back=2e-9):
    """12 dB before the burst, 6 dB until back after it, then 12 + after_db."""
    start, end = robust.RECOVERY_BURST
    return lambda t: np.where(t < start, 12.0, np.where(t < end + back, 6.0, 12.0 + after_db))


@pytest.mark.parametrize("after_db", [0.5, -0.7])
def test_recovery_figures(tmp_path, after_db):
    recovery_file(tmp_path, short_gain(after_db))
    got = figures("recovery", tmp_path)
    assert list(got) == ["gain_small_db", "gain_after_db", "recovery_db", "ic_small_ua",
                         "vce_peak_v"]
    assert got["gain_small_db"] == pytest.approx(12.0, abs=0.01)
    assert got["gain_after_db"] == pytest.approx(12.0 + after_db, abs=0.01)
    assert got["recovery_db"] == pytest.approx(after_db, abs=0.01)
    assert got["ic_small_ua"] == pytest.approx(200.0, abs=1e-6)
    # the collector peaks at 2.3 V while the emitter is within 0.1 V of 0
    assert 2.2 < got["vce_peak_v"] < 2.4


def test_recovery_window_starts_10ns_after_the_burst(tmp_path):
    # back 9.5 ns after the burst: the window must not see the dip
    recovery_file(tmp_path, short_gain(0.2, back=9.5e-9))
    assert figures("recovery", tmp_path)["recovery_db"] == pytest.approx(0.2, abs=0.01)
    # back 10.5 ns after it: the first 0.5 ns of the 2 ns window still sees 6 dB
    recovery_file(tmp_path, short_gain(0.2, back=10.5e-9))
    assert figures("recovery", tmp_path)["recovery_db"] < -0.5


def test_recovery_too_short_fails(tmp_path):
    recovery_file(tmp_path, short_gain(0.0), t_stop=29e-9)
    assert_fails("recovery", tmp_path, "outside the data")


def test_recovery_missing_vector_fails(tmp_path):
    recovery_file(tmp_path, short_gain(0.0))
    path = tmp_path / "recovery.raw"
    path.write_text(path.read_text().replace("v(xlna.c1)", "v(c1)"))
    assert_fails("recovery", tmp_path, r"no vector 'v\(xlna.c1\)'")


def long_gain(back):
    """4 dB in the burst, 3 dB down after it, rising linearly to 12 dB: 1 dB down at back."""
    start, end = robust.RECOVERY_LONG_BURST
    return lambda t: np.where(t < start, 12.0, np.where(
        t < end, 4.0, 12.0 - 3.0 * np.clip(1 - (t - end) / (1.5 * back), 0, 1)))


def long_current(back):
    """200 uA before; after the burst 400 uA falling to 100 uA in 30 ns, then a
    linear rise reaching 190 uA, 5 % down, at back."""
    end = robust.RECOVERY_LONG_BURST[1]

    def current(t):
        since = t - end
        rise = 100e-6 + 90e-6 * (since - 30e-9) / (back - 30e-9)
        return np.where(since < 0, 200e-6, np.where(
            since < 30e-9, 400e-6 - 1e4 * since * 1e-6, np.minimum(rise, 200e-6)))
    return current


def test_recovery_long_figures(tmp_path):
    recovery_file(tmp_path, long_gain(60e-9), t_stop=300e-9, name="recovery_long.raw",
                  burst=robust.RECOVERY_LONG_BURST, ic=long_current(150e-9), coarsest=1 / 15)
    got = figures("recovery_long", tmp_path)
    window_ns = robust.RECOVERY_STEP_PERIODS / F0 * 1e9
    assert got["gain_recovery_ns"] == pytest.approx(60, abs=window_ns + 0.1)
    assert got["current_recovery_ns"] == pytest.approx(150, abs=window_ns + 0.1)
    assert got["ic_max_ua"] == pytest.approx(400, abs=12)
    assert got["ic_min_ua"] == pytest.approx(100, abs=2)


def test_recovery_long_unrecovered_fails(tmp_path):
    recovery_file(tmp_path, long_gain(60e-9), t_stop=300e-9, name="recovery_long.raw",
                  burst=robust.RECOVERY_LONG_BURST, ic=long_current(400e-9), coarsest=1 / 15)
    assert_fails("recovery_long", tmp_path, "no window is inside its band")


def test_recovery_long_leaving_again_fails(tmp_path):
    # back at 150 ns, then 10 % low over the last 5 ns
    settled = long_current(150e-9)
    recovery_file(tmp_path, long_gain(60e-9), t_stop=300e-9, name="recovery_long.raw",
                  burst=robust.RECOVERY_LONG_BURST, coarsest=1 / 15,
                  ic=lambda t: np.where(t > 295e-9, 180e-6, settled(t)))
    assert_fails("recovery_long", tmp_path, "last window is still outside its band")


# brownout

def supply_wave(t, depth=0.9, edge=100e-9, length=1e-6, start=1e-6, vdd=1.5):
    """The deck's interruption, sampled on t."""
    corners = [0, start, start + edge, start + edge + length, start + 2 * edge + length]
    return np.interp(t, corners, [vdd, vdd, depth, depth, vdd])


def brownout_file(folder, after_ua=220.0, start=1e-6, depth=0.9, stop=3.4e-6):
    t = np.arange(0, stop, 1e-9)
    end = start + 1.2e-6
    idd = np.full(t.shape, 1.9e-3)
    idd[(t > start + 0.1e-6) & (t < end - 0.1e-6)] = 1.6e-3
    idd += 1.5e-3 * np.exp(-((t - end + 0.05e-6) / 20e-9) ** 2)
    ic = np.where(t < end - 0.1e-6, 213e-6, after_ua * 1e-6)
    ic = ic + 87e-6 * np.exp(-((t - end + 0.04e-6) / 20e-9) ** 2)
    write_raw(Path(folder) / "brownout.raw",
              {"time": t, "i(vdd)": -idd, "i(l.xlna.xcoils.l1)": ic,
               "v(lead)": supply_wave(t, depth=depth, start=start),
               "v(xlna.xesd.trig)": 0.2 * np.exp(-((t - end) / 50e-9) ** 2)})


@pytest.mark.parametrize("after_ua", [220.0, 205.0])
def test_brownout_figures(tmp_path, after_ua):
    brownout_file(tmp_path, after_ua)
    got = figures("brownout", tmp_path)
    assert list(got) == ["depth_v", "interrupted_ns", "idd_before_ma", "idd_peak_ma",
                         "ic_before_ua", "ic_peak_ua", "ic_after_ua", "ic_change_pct",
                         "clamp_gate_peak_v"]
    assert got["depth_v"] == pytest.approx(0.9, abs=1e-9)
    assert got["interrupted_ns"] == pytest.approx(1200.0, abs=2.0)
    assert got["idd_before_ma"] == pytest.approx(1.9, abs=1e-6)
    assert got["idd_peak_ma"] == pytest.approx(3.4, abs=1e-3)
    assert got["ic_before_ua"] == pytest.approx(213.0, abs=1e-6)
    assert got["ic_peak_ua"] == pytest.approx(after_ua + 87.0, abs=0.5)
    assert got["ic_after_ua"] == pytest.approx(after_ua, abs=1e-6)
    assert got["ic_change_pct"] == pytest.approx(100 * (after_ua / 213.0 - 1), abs=1e-6)
    assert got["clamp_gate_peak_v"] == pytest.approx(0.2, abs=1e-3)


def test_brownout_finds_a_later_interruption(tmp_path):
    # Q1 changes only in the second half, so a window read at a fixed time
    # would see no change
    brownout_file(tmp_path, 205.0, start=1.4e-6, depth=0.0, stop=3.8e-6)
    got = figures("brownout", tmp_path)
    assert got["depth_v"] == pytest.approx(0.0, abs=1e-9)
    assert got["ic_change_pct"] == pytest.approx(100 * (205.0 / 213.0 - 1), abs=1e-6)


def test_brownout_without_interruption_fails(tmp_path):
    t = np.arange(0, 3.4e-6, 1e-9)
    write_raw(tmp_path / "brownout.raw",
              {"time": t, "i(vdd)": np.full(t.shape, -1.9e-3),
               "i(l.xlna.xcoils.l1)": np.full(t.shape, 213e-6),
               "v(lead)": np.full(t.shape, 1.5),
               "v(xlna.xesd.trig)": np.zeros(t.shape)})
    assert_fails("brownout", tmp_path, "never interrupted")


def test_brownout_too_short_fails(tmp_path):
    t = np.arange(0, 3.0e-6, 1e-9)
    write_raw(tmp_path / "brownout.raw",
              {"time": t, "i(vdd)": np.full(t.shape, -1.9e-3),
               "i(l.xlna.xcoils.l1)": np.full(t.shape, 213e-6),
               "v(lead)": supply_wave(t),
               "v(xlna.xesd.trig)": np.zeros(t.shape)})
    assert_fails("brownout", tmp_path, "outside the data")


def test_brownout_missing_source_fails(tmp_path):
    t = np.arange(0, 3.4e-6, 1e-9)
    write_raw(tmp_path / "brownout.raw",
              {"time": t, "i(vdd)": np.full(t.shape, -1.9e-3),
               "i(l.xlna.xcoils.l1)": np.full(t.shape, 213e-6)})
    assert_fails("brownout", tmp_path, r"no vector .v\(lead\)")


def test_brownout_missing_file_fails(tmp_path):
    assert_fails("brownout", tmp_path, "brownout.raw: no such raw file")


def test_unknown_bench_fails(tmp_path):
    proc = run_robust("ac", tmp_path)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "usage" in proc.stderr
