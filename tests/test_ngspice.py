"""Known answers from real ngspice runs (ngspice -b must be installed:
these tests fail, not skip, without it)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lnameas import rf
from lnameas.raw import read_raw
from conftest import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def post_figures(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "lnameas.post", bench],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stderr
    pairs = (line.split(" = ") for line in proc.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


RC_DECK = """\
* RC low-pass made by test_ngspice.py: R = 1 kohm, C = 1 nF
V1 in 0 DC 0 AC 1 PWL(0 0 1n 1)
R1 in OUT 1k
C1 OUT 0 1n
.control
set num_threads=1
set filetype=ascii
ac dec 10 1e3 1e7
write rc_ac.raw frequency v(in) V(OUT) v1#branch
tran 10n 8u 0 10n
write rc_tran.raw time v(out) i(v1)
.endc
.end
"""


def test_rc_deck_read_back(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    run_ngspice(deck, tmp_path)

    ac = read_raw(tmp_path / "rc_ac.raw")
    assert sorted(ac) == ["frequency", "i(v1)", "v(in)", "v(out)"]
    assert len(ac["frequency"]) == 41
    h = 1.0 / (1.0 + 2j * np.pi * ac["frequency"] * 1e-6)
    np.testing.assert_allclose(ac["v(out)"], h, rtol=1e-12)
    np.testing.assert_allclose(ac["i(v1)"], -(1.0 - h) / 1e3, rtol=1e-9)

    tran = read_raw(tmp_path / "rc_tran.raw")
    t = tran["time"]
    assert tran["v(out)"].dtype == float and np.all(np.diff(t) > 0)
    late = t > 0.5e-6
    np.testing.assert_allclose(tran["v(out)"][late],
                               1.0 - np.exp(-(t[late] - 0.5e-9) / 1e-6),
                               atol=2e-3)
    # The source delivers (1 - v(out)) / R: its branch current is negative.
    np.testing.assert_allclose(tran["i(v1)"][late],
                               -(1.0 - tran["v(out)"][late]) / 1e3,
                               atol=1e-9)


def test_matched_3db_pad(tmp_path):
    """A matched 3 dB pad at 290 K: NF and gain are both its loss."""
    run_ngspice(CASES / "pad_3db.sp", tmp_path)
    noise = post_figures("noise", tmp_path)
    assert noise["nf_db"] == pytest.approx(3.0, abs=0.05)
    assert noise["nf_db"] == pytest.approx(3.0, abs=0.001)
    ac = post_figures("ac", tmp_path)
    assert ac["gain_hi_db"] == pytest.approx(-3.0, abs=0.05)
    assert ac["gain_hi_db"] == pytest.approx(-3.0, abs=0.001)
    assert ac["gain_hi_min_db"] == pytest.approx(-3.0, abs=0.001)
    assert ac["s11_hi_max_db"] < -60
    # a flat pad passes the stop bands as it passes the band
    for name in ("rejemf_5g8_db", "rejemf_wlan_db", "rejemf_ism_db"):
        assert ac[name] == pytest.approx(0.0, abs=1e-6), name
    # The functions themselves over the whole sweep.
    data = read_raw(tmp_path / "noise.raw")
    np.testing.assert_allclose(
        rf.nf_db(data["inoise_spectrum"], 50.0, source_in_deck=False),
        3.0, atol=0.001)
    data = read_raw(tmp_path / "ac_hi.raw")
    np.testing.assert_allclose(rf.gain_db(data["v(rfout)"], data["v(rfin)"]),
                               -3.0, atol=0.001)


def twoport_s(z0=50.0):
    """S of tests/cases/twoport_sp.sp from its admittance matrix."""
    r_in, r_f, gm, r_out = 100.0, 2e3, 0.1, 200.0
    y = np.array([[1 / r_in + 1 / r_f, -1 / r_f],
                  [gm - 1 / r_f, 1 / r_out + 1 / r_f]])
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def test_swapped_ports_flip_s21_and_s12(tmp_path):
    """sp_hi.raw has the ports as built, sp_lo.raw has them swapped."""
    run_ngspice(CASES / "twoport_sp.sp", tmp_path)
    s = twoport_s()
    hi = read_raw(tmp_path / "sp_hi.raw")
    lo = read_raw(tmp_path / "sp_lo.raw")
    for (row, col), name in np.ndenumerate(
            np.array([["s_1_1", "s_1_2"], ["s_2_1", "s_2_2"]])):
        np.testing.assert_allclose(hi[name], s[row, col], rtol=1e-9)
        np.testing.assert_allclose(lo[name], s[1 - row, 1 - col], rtol=1e-9)

    got = post_figures("sp", tmp_path)
    assert list(got) == ["mu_hi_min", "mu_hi_wide_min", "mu_hi_low_min",
                         "s11_hi_hf_max", "s21_hi_db", "mu_lo_min",
                         "mu_lo_wide_min", "mu_lo_low_min", "s11_lo_hf_max",
                         "s21_lo_db"]
    # The forward gain is in s21 of the first file only.
    assert got["s21_hi_db"] == pytest.approx(20 * np.log10(abs(s[1, 0])),
                                             abs=1e-6)
    assert got["s21_lo_db"] == pytest.approx(20 * np.log10(abs(s[0, 1])),
                                             abs=1e-6)
    assert got["s21_hi_db"] > 13 and got["s21_lo_db"] < -30
    # mu looks from port 1: the swapped file gives mu of the other port.
    mu_1 = rf.mu(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
    mu_2 = rf.mu(s[1, 1], s[1, 0], s[0, 1], s[0, 0])
    for band in ("", "_wide", "_low"):
        assert got[f"mu_hi{band}_min"] == pytest.approx(float(mu_1), rel=1e-6)
        assert got[f"mu_lo{band}_min"] == pytest.approx(float(mu_2), rel=1e-6)
    assert abs(mu_1 - mu_2) > 1
    assert got["s11_hi_hf_max"] == pytest.approx(abs(s[0, 0]), rel=1e-6)
    assert got["s11_lo_hf_max"] == pytest.approx(abs(s[1, 1]), rel=1e-6)


def tian_analytic(freq):
    """T(s) of tests/cases/tian_loop.sp."""
    s = 2j * np.pi * freq
    return 100 * 1e3 / (1e3 + 1e3) / ((1 + s / 1e6) * (1 + s / 1e8))


def test_tian_loop_gain_of_a_two_pole_loop(tmp_path):
    run_ngspice(CASES / "tian_loop.sp", tmp_path)
    one = read_raw(tmp_path / "loop_v.raw")
    two = read_raw(tmp_path / "loop_i.raw")
    loop = rf.tian_loop_gain(one["v(vx)"], one["i(ix)"],
                             two["v(vx)"], two["i(ix)"])
    np.testing.assert_allclose(loop, tian_analytic(one["frequency"]),
                               rtol=1e-9)
    # The known margin: |T| = 1 where w^2 solves
    # x^2 / (w1 w2)^2 + x (1/w1^2 + 1/w2^2) + 1 - 50^2 = 0.
    a, b, c = 1e-28, 1e-12 + 1e-16, 1 - 50.0 ** 2
    w_c = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - np.degrees(np.arctan(w_c / 1e6) + np.arctan(w_c / 1e8))
    got = post_figures("loop", tmp_path)
    assert list(got) == ["pm_deg", "loop_first_db", "f_cross_hz"]
    assert got["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert got["f_cross_hz"] == pytest.approx(w_c / (2 * np.pi), rel=1e-4)
    assert got["loop_first_db"] == pytest.approx(
        20 * np.log10(abs(tian_analytic(1e3))), abs=1e-6)
    assert got["loop_first_db"] == pytest.approx(33.98, abs=0.01)
