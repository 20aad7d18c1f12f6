"""lnameas.sparams on skrf's ideal two-ports, on an ngspice two-port and on
damaged files."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from lnameas import rf, sparams
from lnameas.raw import RawFileError, write_raw
from lnameas.sparams import SparamError
from conftest import CASES, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
RAW_NAMES = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
FREQUENCY = skrf.Frequency(0.1, 30, 300, unit="GHz")


def sp_raw(path, freq, s):
    """Write S of shape (points, 2, 2) as the sp bench's raw file."""
    vectors = {"frequency": freq}
    for name in RAW_NAMES:
        row, col = int(name[2]) - 1, int(name[4]) - 1
        vectors[name] = s[:, row, col]
    write_raw(path, vectors, plotname="SP Analysis")
    return path


@pytest.fixture(scope="module")
def twoport(tmp_path_factory):
    """sp_hi.raw and sp_lo.raw of tests/cases/twoport_sp.sp."""
    folder = tmp_path_factory.mktemp("twoport_sp")
    run_ngspice(CASES / "twoport_sp.sp", folder)
    return folder


@pytest.fixture(scope="module")
def twoport_grid(tmp_path_factory):
    """sp_grid_hi.raw and sp_grid_lo.raw of tests/cases/twoport_sp_grid.sp."""
    folder = tmp_path_factory.mktemp("twoport_sp_grid")
    run_ngspice(CASES / "twoport_sp_grid.sp", folder)
    return folder


def twoport_y(r_in=100.0, r_f=2e3, gm=0.1, r_out=200.0):
    """Admittance matrix in the comment of tests/cases/twoport_sp.sp."""
    return np.array([[1 / r_in + 1 / r_f, -1 / r_f],
                     [gm - 1 / r_f, 1 / r_out + 1 / r_f]])


# matched attenuator

@pytest.mark.parametrize("loss_db", [6.0, 3.0, 20.0])
def test_attenuator(tmp_path, loss_db):
    media = DefinedGammaZ0(FREQUENCY, z0=50)
    pad = media.attenuator(-loss_db, db=True)
    network = sparams.network_from_raw(
        sp_raw(tmp_path / "sp_hi.raw", pad.f, pad.s))

    gain = 10 ** (-loss_db / 20)
    np.testing.assert_allclose(network.f, FREQUENCY.f, rtol=1e-15)
    np.testing.assert_allclose(rf.gain_db(network.s[:, 1, 0], 1.0), -loss_db,
                               atol=1e-9)
    np.testing.assert_allclose(rf.gain_db(network.s[:, 0, 1], 1.0), -loss_db,
                               atol=1e-9)
    np.testing.assert_allclose(network.s[:, 1, 0], gain, rtol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 1], gain, rtol=1e-12)
    assert np.max(np.abs(network.s[:, 0, 0])) < 1e-12
    assert np.max(np.abs(network.s[:, 1, 1])) < 1e-12
    np.testing.assert_allclose(network.z0, 50.0)

    # a matched pad of voltage gain a has mu = 1 / a^2
    np.testing.assert_allclose(sparams.network_mu(network), 1 / gain ** 2,
                               rtol=1e-12)
    np.testing.assert_allclose(sparams.network_mu(pad), 1 / gain ** 2,
                               rtol=1e-12)


# lossless matched line

def test_lossless_line(tmp_path):
    velocity = 1.5e8          # m/s
    length = 1e-3             # m, 24 degrees at 10 GHz
    beta = 2 * np.pi * FREQUENCY.f / velocity
    media = DefinedGammaZ0(FREQUENCY, z0=50, gamma=1j * beta)
    line = media.line(length, unit="m")
    network = sparams.network_from_raw(
        sp_raw(tmp_path / "sp_hi.raw", line.f, line.s))

    np.testing.assert_allclose(np.abs(network.s[:, 1, 0]), 1.0, atol=1e-12)
    np.testing.assert_allclose(np.abs(network.s[:, 0, 1]), 1.0, atol=1e-12)
    assert np.max(np.abs(network.s[:, 0, 0])) < 1e-12
    assert np.max(np.abs(network.s[:, 1, 1])) < 1e-12
    np.testing.assert_allclose(network.s[:, 1, 0], np.exp(-1j * beta * length),
                               atol=1e-12)

    s21 = rf.at(network.f, network.s[:, 1, 0], 10e9)
    assert np.degrees(np.angle(s21)) == pytest.approx(-24.0, abs=1e-9)
    np.testing.assert_allclose(sparams.network_mu(network), 1.0, rtol=1e-12)


# non-reciprocal two-port from ngspice

def test_swapped_ports_flip_s21_and_s12(twoport):
    high = sparams.network_from_raw(twoport / "sp_hi.raw")
    low = sparams.network_from_raw(twoport / "sp_lo.raw")
    np.testing.assert_array_equal(high.f, low.f)

    for (row, col), _ in np.ndenumerate(np.zeros((2, 2))):
        np.testing.assert_allclose(low.s[:, row, col],
                                   high.s[:, 1 - row, 1 - col], rtol=1e-9)

    s21, s12 = high.s[:, 1, 0], high.s[:, 0, 1]
    assert np.min(np.abs(s21)) > 4.5
    assert np.max(np.abs(s12)) < 0.03
    assert np.min(np.abs(high.s[:, 0, 0] - high.s[:, 1, 1])) > 0.2

    # mu looks from port 1, so the swapped file gives the other port's
    mu_high = sparams.network_mu(high)
    mu_low = sparams.network_mu(low)
    assert np.min(np.abs(mu_high - mu_low)) > 1


@pytest.mark.parametrize("f0", [1e6, 1e9, 7.875e9, 100e9])
def test_twoport_matches_its_admittance_matrix(twoport, f0):
    expected = skrf.network.y2s(twoport_y()[np.newaxis], z0=50.0)[0]
    for file_name, order in (("sp_hi.raw", [0, 1]), ("sp_lo.raw", [1, 0])):
        network = sparams.network_from_raw(twoport / file_name)
        got = np.array([[rf.at(network.f, network.s[:, row, col], f0)
                         for col in range(2)] for row in range(2)])
        np.testing.assert_allclose(got, expected[np.ix_(order, order)],
                                   rtol=1e-9)

        s = expected[np.ix_(order, order)]
        mu = rf.at(network.f, sparams.network_mu(network), f0)
        assert mu == pytest.approx(
            float(rf.mu(s[0, 0], s[0, 1], s[1, 0], s[1, 1])), rel=1e-9)

    # a hand check of the conversion on the forward gain
    y = twoport_y()
    det = (1 + 50 * y[0, 0]) * (1 + 50 * y[1, 1]) - 50 ** 2 * y[0, 1] * y[1, 0]
    assert expected[1, 0] == pytest.approx(-2 * 50 * y[1, 0] / det, rel=1e-12)
    assert expected[0, 1] == pytest.approx(-2 * 50 * y[0, 1] / det, rel=1e-12)


# Touchstone

def test_touchstone_round_trip(twoport, tmp_path):
    network = sparams.network_from_raw(twoport / "sp_hi.raw")
    path = tmp_path / "lna_tt_high.s2p"
    sparams.write_s2p(network, path, band=(0.5e9, 20e9),
                      comment="two-port of the tests")
    back = sparams.read_s2p(path)

    inside = (network.f >= 0.5e9) & (network.f <= 20e9)
    assert back.s.shape == (np.count_nonzero(inside), 2, 2)
    assert back.f[0] >= 0.5e9 and back.f[-1] <= 20e9
    np.testing.assert_allclose(back.f, network.f[inside], rtol=1e-15)
    np.testing.assert_allclose(back.s, network.s[inside], rtol=1e-15,
                               atol=0)
    np.testing.assert_allclose(back.z0, 50.0)
    assert "two-port of the tests" in path.read_text()

    # skrf alone reads it back the same
    plain = skrf.Network(str(path))
    np.testing.assert_allclose(plain.s, back.s, rtol=1e-15)


def test_touchstone_keeps_the_band_edges_on_points(tmp_path):
    media = DefinedGammaZ0(skrf.Frequency(0.1, 40, 1597, unit="GHz"), z0=50)
    path = tmp_path / "pad.s2p"
    sparams.write_s2p(media.attenuator(-6, db=True), path)
    back = sparams.read_s2p(path)
    assert len(back.f) == 1597
    assert back.f[0] == pytest.approx(0.1e9) and back.f[-1] == pytest.approx(
        40e9)
    np.testing.assert_allclose(rf.gain_db(back.s[:, 1, 0], 1.0), -6.0,
                               atol=1e-9)


def test_touchstone_band_not_covered_fails(tmp_path):
    media = DefinedGammaZ0(skrf.Frequency(1, 20, 40, unit="GHz"), z0=50)
    with pytest.raises(SparamError, match="does not cover"):
        sparams.write_s2p(media.attenuator(-6, db=True),
                          tmp_path / "pad.s2p")


def _damaged(twoport, tmp_path, damage):
    network = sparams.network_from_raw(twoport / "sp_hi.raw")
    path = tmp_path / "lna_tt_high.s2p"
    sparams.write_s2p(network, path, band=(0.5e9, 20e9))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(damage(lines)))
    return path


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1], r"no \[End\]"),
    (lambda lines: lines[:-4], r"no \[End\]"),
    (lambda lines: lines[:-4] + ["[End]\n"], r"promises 17 points.*truncated"),
    (lambda lines: lines[:-2] + [lines[-2][:30] + "\n", "[End]\n"],
     "truncated"),
    (lambda lines: [line for line in lines if not line[:1].isdigit()],
     r"promises 17 points"),
])
def test_truncated_touchstone_fails(twoport, tmp_path, damage, message):
    path = _damaged(twoport, tmp_path, damage)
    with pytest.raises(SparamError, match=message):
        sparams.read_s2p(path)


def _replace(old, new):
    return lambda lines: [line.replace(old, new) for line in lines]


@pytest.mark.parametrize("damage, message", [
    (_replace("[Number of Frequencies] 17", "[Number of Frequencies] 16"),
     "promises 16 points"),
    (_replace("[Number of Frequencies] 17", "[Number of Frequencies] x"),
     "not a count"),
    (lambda lines: [line for line in lines
                    if not line.startswith("[Number of Frequencies]")],
     r"no \[Number of Frequencies\]"),
    (lambda lines: lines[:-2] + [lines[-2].replace(" ", " 0x", 1)]
     + lines[-1:], "not a number"),
    (lambda lines: lines + ["1e9 0 0 0 0 0 0 0 0\n"], r"follows \[End\]"),
    (_replace("[Reference] 50.0 50.0", "[Reference] 75.0 75.0"),
     "not 50 ohm"),
])
def test_malformed_touchstone_fails(twoport, tmp_path, damage, message):
    path = _damaged(twoport, tmp_path, damage)
    with pytest.raises(SparamError, match=message):
        sparams.read_s2p(path)


def test_touchstone_1_fails(twoport, tmp_path):
    # version 1.0 gives no count of points to check the data against
    network = sparams.network_from_raw(twoport / "sp_hi.raw")
    path = tmp_path / "lna_tt_high.s2p"
    path.write_text(network.write_touchstone(return_string=True))
    with pytest.raises(SparamError, match="Touchstone 1.0"):
        sparams.read_s2p(path)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(SparamError, match="no such Touchstone file"):
        sparams.read_s2p(tmp_path / "lna_tt_high.s2p")


# the Touchstone grid

def pad_on(freq):
    media = DefinedGammaZ0(skrf.Frequency.from_f(freq, unit="Hz"), z0=50)
    return media.attenuator(-6, db=True)


def test_grid_of_the_sp_grid_bench(twoport_grid):
    for file_name in ("sp_grid_hi.raw", "sp_grid_lo.raw"):
        network = sparams.network_from_raw(twoport_grid / file_name)
        assert len(network.f) == 1597
        assert network.f[0] == pytest.approx(0.1e9, rel=1e-12)
        assert network.f[-1] == pytest.approx(40e9, rel=1e-12)
        assert sparams.check_grid(network) == 41


def test_grid_band_count_at_its_limit():
    pad = pad_on(np.linspace(0.1e9, 40e9, 1597))
    assert sparams.check_grid(pad, least=41) == 41
    with pytest.raises(SparamError, match="41 points .* fewer than 42"):
        sparams.check_grid(pad, least=42)


def test_coarse_grid_fails():
    # 50 MHz steps from 0.1 GHz put the band edges between points
    pad = pad_on(np.linspace(0.1e9, 40e9, 799))
    assert sparams.check_grid(pad) == 20
    pad = pad_on(np.linspace(0.1e9, 40e9, 400))
    with pytest.raises(SparamError, match="10 points .* fewer than 20"):
        sparams.check_grid(pad)


@pytest.mark.parametrize("start, stop", [(0.5e9, 40e9), (0.1e9, 20e9),
                                         (0.1e9, 41e9), (1e6, 40e9)])
def test_grid_with_other_ends_fails(start, stop):
    with pytest.raises(SparamError, match="does not end at"):
        sparams.check_grid(pad_on(np.linspace(start, stop, 1597)))


def test_log_grid_fails(twoport):
    pad = pad_on(np.logspace(8, np.log10(40e9), 1597))
    with pytest.raises(SparamError, match="not linear"):
        sparams.check_grid(pad)

    # the sp bench's own grid, cut to the ends, is refused too
    network = sparams.cut(sparams.network_from_raw(twoport / "sp_hi.raw"),
                          0.1e9, 40e9)
    with pytest.raises(SparamError):
        sparams.check_grid(network)


def test_grid_round_trip(twoport_grid, tmp_path):
    network = sparams.network_from_raw(twoport_grid / "sp_grid_hi.raw")
    path = tmp_path / "lna_tt_high.s2p"
    sparams.write_s2p(network, path)
    back = sparams.read_s2p(path)
    assert "[Number of Frequencies] 1597" in path.read_text()
    np.testing.assert_allclose(back.f, network.f, rtol=1e-15)
    np.testing.assert_allclose(back.s, network.s, rtol=1e-15, atol=0)
    assert sparams.check_grid(back) == 41

    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-4] + ["[End]\n"]))
    with pytest.raises(SparamError, match="promises 1597 points"):
        sparams.read_s2p(path)


# damaged raw files

def test_truncated_raw_fails(twoport, tmp_path):
    lines = (twoport / "sp_hi.raw").read_text().splitlines(keepends=True)
    path = tmp_path / "sp_hi.raw"
    path.write_text("".join(lines[:-5]))
    with pytest.raises(RawFileError, match="truncated"):
        sparams.network_from_raw(path)


@pytest.mark.parametrize("missing", ["frequency"] + RAW_NAMES)
def test_missing_vector_fails(tmp_path, missing):
    pad = DefinedGammaZ0(FREQUENCY, z0=50).attenuator(-6, db=True)
    path = sp_raw(tmp_path / "sp_hi.raw", pad.f, pad.s)
    lines = path.read_text().replace(f"\t{missing}\t", "\tv(other)\t")
    path.write_text(lines)
    with pytest.raises(SparamError, match=f"no vector '{missing}'"):
        sparams.network_from_raw(path)


def test_nan_fails(tmp_path):
    pad = DefinedGammaZ0(FREQUENCY, z0=50).attenuator(-6, db=True)
    s = pad.s.copy()
    s[100, 1, 0] = np.nan
    sp_raw(tmp_path / "sp_hi.raw", pad.f, s)
    with pytest.raises(SparamError, match="NaN"):
        sparams.network_from_raw(tmp_path / "sp_hi.raw")


@pytest.mark.parametrize("swap", [(10, 11), (298, 299)])
def test_frequency_out_of_order_fails(tmp_path, swap):
    pad = DefinedGammaZ0(FREQUENCY, z0=50).attenuator(-6, db=True)
    freq = pad.f.copy()
    freq[list(swap)] = freq[list(swap[::-1])]
    sp_raw(tmp_path / "sp_hi.raw", freq, pad.s)
    with pytest.raises(SparamError, match="not strictly increasing"):
        sparams.network_from_raw(tmp_path / "sp_hi.raw")


# command line

def run_touchstone(*args):
    return subprocess.run(
        [sys.executable, "-m", "lnameas.sparams", "touchstone",
         *map(str, args)], cwd=ROOT, capture_output=True, text=True,
        timeout=60)


def test_command_line(twoport_grid, tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    for name in ("sp_grid_hi.raw", "sp_grid_lo.raw"):
        (run / name).write_bytes((twoport_grid / name).read_bytes())
    out = tmp_path / "touchstone"
    proc = run_touchstone(out, run)
    assert proc.returncode == 0, proc.stderr
    assert sorted(os.listdir(out)) == ["lna_tt_high.s2p", "lna_tt_low.s2p"]

    s = skrf.network.y2s(twoport_y()[np.newaxis], z0=50.0)[0]
    lines = proc.stdout.splitlines()
    assert len(lines) == 2
    for line, file_name, s21 in zip(lines, ("lna_tt_high", "lna_tt_low"),
                                    (s[1, 0], s[0, 1])):
        assert line.startswith(str(out / file_name)
                               + ".s2p: 1597 points, 41 in the band")
        assert f"S21 = {20 * np.log10(abs(s21)):.3f} dB" in line
    high = sparams.read_s2p(out / "lna_tt_high.s2p")
    low = sparams.read_s2p(out / "lna_tt_low.s2p")
    np.testing.assert_allclose(high.s[:, 1, 0], low.s[:, 0, 1], rtol=1e-9)


def test_command_line_missing_range_fails(twoport_grid, tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "sp_grid_hi.raw").write_bytes(
        (twoport_grid / "sp_grid_hi.raw").read_bytes())
    proc = run_touchstone(tmp_path / "touchstone", run)
    assert proc.returncode == 1
    assert "sp_grid_lo.raw: no such raw file" in proc.stderr


def test_command_line_refuses_the_sp_bench(twoport, tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    for tag in ("hi", "lo"):
        (run / f"sp_grid_{tag}.raw").write_bytes(
            (twoport / f"sp_{tag}.raw").read_bytes())
    out = tmp_path / "touchstone"
    proc = run_touchstone(out, run)
    assert proc.returncode == 1
    assert "does not end at" in proc.stderr
    assert not out.exists() or not os.listdir(out)


def test_command_line_usage(tmp_path):
    proc = run_touchstone(tmp_path)
    assert proc.returncode == 2
    assert "usage" in proc.stderr
