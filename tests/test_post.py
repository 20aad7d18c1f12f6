"""The post script's command line on synthetic raw files with known figures,
and its refusals."""

import re
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, assert_module_fails, module_figures, run_module
from lnameas import post, sparams
from lnameas.raw import read_raw, write_raw



def run_post(bench, folder):
    return run_module("lnameas.post", bench, folder, 60)


def figures(bench, folder):
    return module_figures("lnameas.post", bench, folder, 60)


def assert_fails(bench, folder, message):
    assert_module_fails("lnameas.post", bench, folder, message, 60)


# ac: gain and S11 shapes with known worst points

AC_FREQ = 1e9 + 25e6 * np.arange(761)           # 1 to 20 GHz, on the edges
X = (AC_FREQ - post.F0) / 0.5e9                  # -1 and +1 at the edges


def ac_files(folder, hi_gain_db=None, tilt=0.5):
    shapes = {
        # gain: 15 dB at F0, 15 - 2 -+ tilt dB at the low and high edges
        "hi": (15 - 2 * X ** 2 + tilt * X, -12 + 3 * X),
        "lo": (5 - 0.5 * X ** 2 - 0.2 * X, -15 - 2 * X),
    }
    if hi_gain_db is not None:
        shapes["hi"] = (hi_gain_db, shapes["hi"][1])
    for tag, (gain_db, s11_db) in shapes.items():
        s11 = 10 ** (s11_db / 20) * np.exp(1j * (0.3 + X))
        v_in = post.AC_EMF * (1 + s11) / 2
        v_out = v_in * 10 ** (gain_db / 20) * np.exp(-1.2j * X)
        write_raw(Path(folder) / f"ac_{tag}.raw",
                  {"frequency": AC_FREQ, "v(rfin)": v_in, "v(rfout)": v_out})
        if tag == "hi":
            # the repeated high-range run, 0.25 dB off to show in repeat_db
            write_raw(Path(folder) / post.AC_FILE_AGAIN,
                      {"frequency": AC_FREQ, "v(rfin)": v_in,
                       "v(rfout)": v_out * 10 ** (0.25 / 20)})
    stop_files(folder)


# stop bands: the EMF's gain falls by 3 dB a GHz below 5.9 GHz, with a notch
# 30 dB deep at 5.3 GHz that the WLAN figure must find as the band's least
STOP_FREQ = 2.4e9 + 25e6 * np.arange(141)


def stop_gain_db(freq):
    return -3.0 * (5.9e9 - freq) / 1e9 - 30.0 * (np.abs(freq - 5.3e9) < 1e6)


def stop_files(folder):
    v_out = post.AC_EMF * 10 ** (stop_gain_db(STOP_FREQ) / 20)
    write_raw(Path(folder) / post.AC_FILE_STOP,
              {"frequency": STOP_FREQ, "v(rfin)": 0.5 * np.ones_like(STOP_FREQ),
               "v(rfout)": v_out.astype(complex)})


@pytest.mark.parametrize("tilt", [0.5, -0.5])
def test_ac_figures(tmp_path, tilt):
    # The least in-band gain is at the low edge, then at the high one.
    ac_files(tmp_path, tilt=tilt)
    got = figures("ac", tmp_path)
    gain_5g8 = 15 - 2 * 4.15 ** 2 - tilt * 4.15
    expected = {
        "gain_hi_db": 15.0, "gain_hi_min_db": 12.5, "gain_lo_db": 5.0,
        "step_db": 10.0, "s11_hi_max_db": -9.0, "s11_lo_max_db": -13.0,
        "rej_5g8_db": 12.5 - gain_5g8, "repeat_db": 0.25,
    }
    # the EMF's gain at F0 is the high range's 15 dB plus the 20 log |v_in|
    # of the match, and each stop band's greatest gain is at its top edge
    v_in = abs(post.AC_EMF * (1 + 10 ** (-12 / 20) * np.exp(0.3j)) / 2)
    reference = 15.0 + 20 * np.log10(v_in)
    expected.update({
        "rejemf_5g8_db": reference - stop_gain_db(5.8e9),
        "rejemf_wlan_db": reference - stop_gain_db(5.5e9),
        "rejemf_ism_db": reference - stop_gain_db(2.5e9),
    })
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


def test_ac_nan_fails(tmp_path):
    gain = 15 - 2 * X ** 2
    gain[100] = np.nan
    ac_files(tmp_path, hi_gain_db=gain)
    assert_fails("ac", tmp_path, "NaN")


def test_ac_missing_file_fails(tmp_path):
    ac_files(tmp_path)
    (tmp_path / "ac_lo.raw").unlink()
    assert_fails("ac", tmp_path, "ac_lo.raw: no such raw file")


def test_ac_missing_stop_file_fails(tmp_path):
    ac_files(tmp_path)
    (tmp_path / post.AC_FILE_STOP).unlink()
    assert_fails("ac", tmp_path, "ac_stop.raw: no such raw file")


def test_ac_truncated_file_fails(tmp_path):
    ac_files(tmp_path)
    path = tmp_path / "ac_hi.raw"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-40]))
    assert_fails("ac", tmp_path, "truncated")


def test_ac_missing_vector_fails(tmp_path):
    ac_files(tmp_path)
    path = tmp_path / "ac_hi.raw"
    path.write_text(path.read_text().replace("v(rfout)", "v(out)"))
    assert_fails("ac", tmp_path, r"no vector 'v\(rfout\)'")


def test_ac_garbled_line_fails(tmp_path):
    ac_files(tmp_path)
    path = tmp_path / "ac_hi.raw"
    lines = path.read_text().splitlines(keepends=True)
    lines[200] = "\t1.0e+00,garbage\n"
    path.write_text("".join(lines))
    assert_fails("ac", tmp_path, "not a complex number")


def test_ac_band_not_covered_fails(tmp_path):
    for tag in ("hi", "lo"):
        write_raw(tmp_path / f"ac_{tag}.raw",
                  {"frequency": [6e9, 8e9], "v(rfin)": [0.4, 0.4],
                   "v(rfout)": [2.0, 2.0]})
    assert_fails("ac", tmp_path, "does not cover")


def test_no_signoff_dir_fails(tmp_path):
    assert_fails("ac", None, "SIGNOFF_DIR is not set")
    assert_fails("ac", tmp_path / "absent", "not a folder")


def test_unknown_bench_fails(tmp_path):
    proc = run_post("dc", tmp_path)
    assert proc.returncode == 2 and proc.stdout == ""
    assert "usage" in proc.stderr


# noise

def test_noise_figure(tmp_path):
    freq = np.linspace(5e9, 10e9, 11)
    excess = freq / 5e9    # noise factor 2.575 at 7.875 GHz
    density = np.sqrt(excess * 4 * 1.380649e-23 * 290 * 50)
    write_raw(tmp_path / "noise.raw",
              {"frequency": freq, "inoise_spectrum": density})
    got = figures("noise", tmp_path)
    assert got == pytest.approx({"nf_db": 10 * np.log10(2.575)}, abs=1e-3)


def test_noise_missing_file_fails(tmp_path):
    assert_fails("noise", tmp_path, "noise.raw: no such raw file")


# tran

def tran_file(folder, seed=7):
    period = 1 / post.F0
    rng = np.random.default_rng(seed)
    steps = rng.uniform(period / 100, period / 40, 20000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 30e-9]
    # 14 dB before the switch, 4 dB from 1 ns after it on.
    gain_db = np.where(t < post.TRAN_T_SWITCH, 14.0, 4.0)
    ramp = (t >= post.TRAN_T_SWITCH) & (t < post.TRAN_T_SWITCH + 1e-9)
    gain_db[ramp] = 14.0 - 10.0 * (t[ramp] - post.TRAN_T_SWITCH) / 1e-9
    phase = 2 * np.pi * post.F0 * t
    v_in = 0.4 + 0.01 * np.sin(phase)
    v_out = 0.9 + 0.01 * 10 ** (gain_db / 20) * np.sin(phase - 2.0)
    write_raw(Path(folder) / "tran.raw",
              {"time": t, "v(rfin)": v_in, "v(rfout)": v_out})


def test_tran_figures(tmp_path):
    tran_file(tmp_path)
    got = figures("tran", tmp_path)
    assert list(got) == ["gain_hi_db", "gain_lo_db", "step_db"]
    assert got["gain_hi_db"] == pytest.approx(14.0, abs=0.01)
    assert got["gain_lo_db"] == pytest.approx(4.0, abs=0.01)
    assert got["step_db"] == pytest.approx(10.0, abs=0.01)


def test_tran_too_short_fails(tmp_path):
    t = np.linspace(0, 15e-9, 20000)
    write_raw(tmp_path / "tran.raw",
              {"time": t, "v(rfin)": np.sin(2 * np.pi * post.F0 * t),
               "v(rfout)": np.sin(2 * np.pi * post.F0 * t)})
    assert_fails("tran", tmp_path, "outside the data")


# startup

def startup_file(folder):
    """Ramp and overshoot early; in the last 10 us a 40 uA peak-to-peak
    triangle about 250 uA, sampled densely on its upper halves only."""
    early = np.linspace(0.0, 90e-6, 181)
    vertices = 90e-6 + 0.125e-6 * np.arange(81)        # to 100 us
    rng = np.random.default_rng(3)
    # Vertex k is -1 for even k, +1 for odd k: the triangle is above its
    # mean from a quarter period after an even vertex for half a period.
    t_extra = [rng.uniform(vertices[k] + 0.0625e-6,
                           vertices[k] + 0.1875e-6, 30)
               for k in range(0, 80, 2)]
    t = np.unique(np.concatenate([early, vertices] + t_extra))
    phase = (t - 90e-6) / 0.125e-6          # one vertex per unit
    tri = np.interp(phase, np.arange(81),
                    np.where(np.arange(81) % 2 == 0, -1.0, 1.0))
    ic = np.where(t < 90e-6, 250e-6 * (t / 90e-6), 250e-6 + 20e-6 * tri)
    ic[np.argmin(abs(t - 50e-6))] = 600e-6  # overshoot, before the window
    idd = np.where(t < 99e-6, -5e-3, -3.2e-3)
    write_raw(Path(folder) / "startup.raw",
              {"time": t, "i(vdd)": idd, post.STARTUP_IC: ic})
    return t, ic


def test_startup_figures(tmp_path):
    t, ic = startup_file(tmp_path)
    last = t >= 99e-6
    assert np.mean(ic[last]) > 255e-6   # a plain sample mean would be off
    got = figures("startup", tmp_path)
    assert list(got) == ["ic_in_ua", "idd_ma", "ic_pp_ua"]
    assert got["ic_in_ua"] == pytest.approx(250.0, abs=1e-6)
    assert got["idd_ma"] == pytest.approx(3.2, abs=1e-9)
    assert got["ic_pp_ua"] == pytest.approx(40.0, abs=1e-6)


def test_startup_missing_vector_fails(tmp_path):
    t = np.linspace(0, 100e-6, 101)
    write_raw(tmp_path / "startup.raw",
              {"time": t, "i(vdd)": -np.ones_like(t) * 1e-3})
    assert_fails("startup", tmp_path,
                 "no vector '" + re.escape(post.STARTUP_IC) + "'")


# loop (the known answer from ngspice is in test_ngspice.py)

def test_loop_files_on_different_sweeps_fail(tmp_path):
    freq = np.logspace(3, 9, 61)
    one = np.ones(61, dtype=complex)
    write_raw(tmp_path / "loop_v.raw",
              {"frequency": freq, post.LOOP_V: one, post.LOOP_I: one})
    write_raw(tmp_path / "loop_i.raw",
              {"frequency": freq * 1.01, post.LOOP_V: one, post.LOOP_I: one})
    assert_fails("loop", tmp_path, "differ in frequencies")


def test_loop_missing_file_fails(tmp_path):
    assert_fails("loop", tmp_path, "loop_v.raw: no such raw file")


def test_sp_missing_file_fails(tmp_path):
    assert_fails("sp", tmp_path, "sp_hi.raw: no such raw file")


# sp: with S12 = 0 the factor mu is 1 / |S22|, so dips of |S22| set it

SP_FREQ = np.logspace(6, 11, 501)


def sp_files(folder, dips):
    """dips: tag -> ((frequency, mu), ...); mu is 2 elsewhere."""
    for tag, points in dips.items():
        mu = np.full(SP_FREQ.size, 2.0)
        for f_dip, mu_dip in points:
            mu[np.argmin(abs(SP_FREQ - f_dip))] = mu_dip
        zero = np.zeros(SP_FREQ.size, dtype=complex)
        # |S11| 0.3, with a peak of 0.8 at 30 GHz inside the 15 to 45 GHz
        # band and a higher one of 0.95 at 10 GHz outside it
        s11 = zero + 0.3j
        s11[np.argmin(abs(SP_FREQ - 30e9))] = 0.8j
        s11[np.argmin(abs(SP_FREQ - 10e9))] = 0.95j
        write_raw(Path(folder) / f"sp_{tag}.raw",
                  {"frequency": SP_FREQ, sparams.SP_S11: s11,
                   sparams.SP_S12: zero, sparams.SP_S21: zero + 4.0,
                   sparams.SP_S22: np.exp(0.5j) / mu})


@pytest.mark.parametrize("main_dip", [1.15, 1.35])
def test_sp_figures(tmp_path, main_dip):
    # The wide band's least mu is the main band's dip, then the one above it.
    sp_files(tmp_path, {"hi": ((1e8, 1.05), (5e9, main_dip), (5e10, 1.25)),
                        "lo": ((2e7, 1.6), (1e10, 1.7), (8e10, 1.4))})
    got = figures("sp", tmp_path)
    assert list(got) == ["mu_hi_min", "mu_hi_wide_min", "mu_hi_low_min",
                         "s11_hi_hf_max", "s21_hi_db", "mu_lo_min",
                         "mu_lo_wide_min", "mu_lo_low_min", "s11_lo_hf_max",
                         "s21_lo_db"]
    expected = {"mu_hi_min": main_dip, "mu_hi_wide_min": min(main_dip, 1.25),
                "mu_hi_low_min": 1.05, "s11_hi_hf_max": 0.8,
                "s21_hi_db": 20 * np.log10(4.0),
                "mu_lo_min": 1.7, "mu_lo_wide_min": 1.4, "mu_lo_low_min": 1.6,
                "s11_lo_hf_max": 0.8, "s21_lo_db": 20 * np.log10(4.0)}
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=1e-3), name


def test_sp_sweep_short_of_100ghz_fails(tmp_path):
    sp_files(tmp_path, {"hi": (), "lo": ()})
    for tag in ("hi", "lo"):
        path = tmp_path / f"sp_{tag}.raw"
        lines = path.read_text()
        keep = SP_FREQ <= 50e9
        zero = np.zeros(keep.sum(), dtype=complex)
        write_raw(path, {"frequency": SP_FREQ[keep], sparams.SP_S11: zero,
                         sparams.SP_S12: zero, sparams.SP_S21: zero + 1,
                         sparams.SP_S22: zero + 0.5})
    assert_fails("sp", tmp_path, "does not cover")


# kick: a 10 GHz ring sampled on its peaks, step-wise envelope

def kick_files(folder, late_mv):
    t = np.arange(0, 11.5e-9 + 0.5e-12, 1e-12)
    ring = np.sin(2 * np.pi * 10e9 * (t - post.KICK_T))
    envelope = np.where(t < post.KICK_T + 5e-9, 10e-3, late_mv * 1e-3)
    out = 0.9 + np.where(t > post.KICK_T, envelope * ring, 0.0)
    for _, file_name in post.KICK_FILES:
        write_raw(Path(folder) / file_name, {"time": t, "v(rfout)": out})


@pytest.mark.parametrize("late_mv, decay_db", [(0.1, 40.0), (20.0, -6.0206)])
def test_kick_figures(tmp_path, late_mv, decay_db):
    # A ring that dies by 40 dB, and one that grows by 6 dB.
    kick_files(tmp_path, late_mv)
    got = figures("kick", tmp_path)
    assert list(got) == ["ring_05_mv", "decay_05_db", "ring_1_mv",
                         "decay_1_db", "ring_2_mv", "decay_2_db"]
    for tag in ("05", "1", "2"):
        assert got[f"ring_{tag}_mv"] == pytest.approx(20.0, rel=1e-6)
        assert got[f"decay_{tag}_db"] == pytest.approx(decay_db, abs=1e-3)


def test_kick_short_run_fails(tmp_path):
    t = np.arange(0, 8e-9, 1e-12)
    for _, file_name in post.KICK_FILES:
        write_raw(tmp_path / file_name, {"time": t, "v(rfout)": 0.9 + 0 * t})
    assert_fails("kick", tmp_path, "outside the data")


def test_kick_missing_file_fails(tmp_path):
    kick_files(tmp_path, 0.1)
    (tmp_path / "kick_2.raw").unlink()
    assert_fails("kick", tmp_path, "kick_2.raw: no such raw file")


# range_edges: RFOUT settles exponentially after each edge

EDGE_FALL, EDGE_RISE = 2e-9, 40e-9              # s, the deck's RANGE edges


def edges_file(folder, fall_tau, rise_tau, t_stop=80e-9, ring_v=0.0):
    """RFOUT leaves 1.00 V by +50 mV at the fall and 1.10 V by -40 mV at the
    rise; it is back within 2 mV after tau ln 25 and tau ln 20. A ring of
    ring_v at 1 GHz lasts from the fall to the rise."""
    t = np.arange(0, t_stop + 0.5e-12, 1e-12)
    out = np.full(t.size, 1.1)
    fall = (t > EDGE_FALL) & (t <= EDGE_RISE)
    out[fall] = (1.0 + 0.05 * np.exp(-(t[fall] - EDGE_FALL) / fall_tau)
                 + ring_v * np.sin(2 * np.pi * 1e9 * t[fall]))
    rise = t > EDGE_RISE
    out[rise] = 1.1 - 0.04 * np.exp(-(t[rise] - EDGE_RISE) / rise_tau)
    write_raw(Path(folder) / post.EDGES_FILE, {"time": t, post.EDGES_OUT: out})


@pytest.mark.parametrize("fall_tau, rise_tau", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_range_edges_figures(tmp_path, fall_tau, rise_tau):
    edges_file(tmp_path, fall_tau, rise_tau)
    got = figures("range_edges", tmp_path)
    assert list(got) == ["settle_fall_ns", "settle_rise_ns"]
    assert got["settle_fall_ns"] == pytest.approx(fall_tau * np.log(25) * 1e9,
                                                  abs=2e-3)
    assert got["settle_rise_ns"] == pytest.approx(rise_tau * np.log(20) * 1e9,
                                                  abs=2e-3)


def test_range_edges_unsettled_fails(tmp_path):
    # a 5 mV ring still runs in the final window
    edges_file(tmp_path, 1e-9, 1e-9, ring_v=5e-3)
    assert_fails("range_edges", tmp_path, "settle_fall_ns: RFOUT has not settled")


def test_range_edges_short_run_fails(tmp_path):
    edges_file(tmp_path, 1e-9, 1e-9, t_stop=78e-9)
    assert_fails("range_edges", tmp_path, "outside the data")


def test_range_edges_missing_output_fails(tmp_path):
    edges_file(tmp_path, 1e-9, 1e-9)
    path = tmp_path / post.EDGES_FILE
    path.write_text(path.read_text().replace("v(rfout)", "v(rfin)"))
    assert_fails("range_edges", tmp_path, r"no vector 'v\(rfout\)'")


# tones: VB1 and Q1's current step when the tone starts, settling within
# 10 ns; Q1's collector swings under the tone

TONE_ON = 20e-9                # s, the deck's tone


def tones_file(folder, vb1_mv, ic_ua, high=1, vce=1.8, t_stop=120e-9):
    """vb1_mv and ic_ua: (idle, under the tone)."""
    t = np.arange(0, t_stop + 0.5e-12, 10e-12)
    on = t > TONE_ON

    def step(levels):
        wave = np.full(t.size, float(levels[0]))
        wave[on] = levels[1] + (levels[0] - levels[1]) * np.exp(-(t[on] - TONE_ON) / 2e-9)
        return wave

    collector = np.full(t.size, 1.5)
    collector[on] += (vce - 1.5) * np.sin(2 * np.pi * 1e9 * t[on])
    write_raw(Path(folder) / post.TONES_FILE,
              {"time": t, post.TONES_RANGE: np.full(t.size, float(high)),
               post.TONES_VB1: step([v * 1e-3 for v in vb1_mv]),
               post.TONES_IC: step([i * 1e-6 for i in ic_ua]),
               post.TONES_Q1[0]: collector, post.TONES_Q1[1]: np.full(t.size, 0.7),
               post.TONES_Q1[2]: np.zeros(t.size)})


@pytest.mark.parametrize("high, name", [(1, "hi"), (0, "lo")])
@pytest.mark.parametrize("vb1_mv, ic_ua", [((750.0, 753.0), (300.0, 400.0)),
                                           ((750.0, 744.0), (300.0, 1200.0))])
def test_tones_figures(tmp_path, high, name, vb1_mv, ic_ua):
    tones_file(tmp_path, vb1_mv, ic_ua, high)
    got = figures("tones", tmp_path)
    expected = {
        "ic_idle_ua": ic_ua[0], "vb1_idle_mv": vb1_mv[0],
        f"ic_{name}_ua": ic_ua[1], f"vb1_{name}_mv": vb1_mv[1],
        f"vb1_shift_{name}_mv": vb1_mv[1] - vb1_mv[0],
        f"vce_peak_{name}_v": 1.8, f"vcb_peak_{name}_v": 1.1,
    }
    assert list(got) == list(expected)
    for key, value in expected.items():
        assert got[key] == pytest.approx(value, abs=1e-3), key


@pytest.mark.parametrize("vce", [1.7, 1.9])
def test_tones_q1_voltages(tmp_path, vce):
    tones_file(tmp_path, (750, 750), (300, 300), vce=vce)
    got = figures("tones", tmp_path)
    assert got["vce_peak_hi_v"] == pytest.approx(vce, abs=1e-3)
    assert got["vcb_peak_hi_v"] == pytest.approx(vce - 0.7, abs=1e-3)


def test_tones_mixed_range_tag_fails(tmp_path):
    tones_file(tmp_path, (750, 753), (300, 400))
    path = tmp_path / post.TONES_FILE
    vectors = read_raw(path)
    vectors[post.TONES_RANGE][: vectors["time"].size // 2] = 0.0
    write_raw(path, vectors)
    assert_fails("tones", tmp_path, "range tag")


def test_tones_short_run_fails(tmp_path):
    tones_file(tmp_path, (750, 753), (300, 400), t_stop=115e-9)
    assert_fails("tones", tmp_path, "outside the data")


def test_tones_missing_collector_fails(tmp_path):
    tones_file(tmp_path, (750, 753), (300, 400))
    path = tmp_path / post.TONES_FILE
    path.write_text(path.read_text().replace("v(xlna.c1)", "v(xlna.cx)"))
    assert_fails("tones", tmp_path, r"no vector 'v\(xlna.c1\)'")


def test_tones_garbled_value_fails(tmp_path):
    tones_file(tmp_path, (750, 753), (300, 400))
    path = tmp_path / post.TONES_FILE
    lines = path.read_text().splitlines()
    index = lines.index("Values:") + 1002
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails("tones", tmp_path, "is not a number")


# the decks' events and run lengths against the windows of the post script

def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def test_range_edges_deck_matches_the_windows():
    text = deck("range_edges")
    assert "tran 2p 80n 0 2p" in text
    assert post.EDGES[-1][2][1] == pytest.approx(80e-9)
    assert "pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})" in text
    assert [edge for _, edge, _ in post.EDGES] == [EDGE_FALL, EDGE_RISE]


def test_tones_deck_matches_the_windows():
    text = deck("tones")
    assert "tran 2p 120n 0 2p" in text
    assert post.TONES_LOADED[1] == pytest.approx(120e-9)
    assert "(time > 20n ? 1 : 0)" in text
    assert post.TONES_IDLE[1] <= TONE_ON < post.TONES_LOADED[0]
