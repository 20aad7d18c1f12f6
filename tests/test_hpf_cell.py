"""The trap filter's rejection figure on synthetic raw files with known transmission, and its refusals."""

import re

import numpy as np
import pytest

from conftest import ROOT, assert_module_fails, module_figures, run_module
from lnameas import hpf_cell, post
from lnameas.raw import write_raw

DECK = ROOT / "benches" / "hpf.sp"
NAMES = ("frequency", "v(src)", "v(out)")


def figures(folder):
    return module_figures("lnameas.hpf_cell", "rejection", folder, 60)


def assert_fails(folder, message):
    assert_module_fails("lnameas.hpf_cell", "rejection", folder, message, 60)


def synthetic(folder, freq, v_out, names=NAMES, emf=1.0):
    vectors = dict(zip(names, (freq, np.full(freq.size, emf, dtype=complex), v_out)))
    folder.mkdir(exist_ok=True)
    write_raw(folder / hpf_cell.REJECTION_FILE, vectors)
    return folder


def sweep():
    return np.linspace(2e9, 10e9, 1601)


def test_deck_matches_the_post():
    text = DECK.read_text()
    assert re.search(r"(?m)^RSRC src rfin (\S+)$", text).group(1) == f"{hpf_cell.REJECTION_R:g}"
    assert re.search(r"(?m)^RLOAD out 0 (\S+)$", text).group(1) == f"{hpf_cell.REJECTION_R:g}"
    assert re.search(rf"(?m)^write {hpf_cell.REJECTION_FILE} v\(src\) v\(out\)$", text)
    start, stop = (float(f) for f in re.search(r"(?m)^ac lin \d+ (\S+) (\S+)$", text).groups())
    assert start < hpf_cell.REJECTION_STOP < post.F0 < stop


def test_known_rejection(tmp_path):
    # 0.5 at the pass frequency, 0.05 at the stop frequency: 20 dB
    freq = sweep()
    magnitude = np.interp(freq, [2e9, hpf_cell.REJECTION_STOP, post.F0, 10e9], [0.01, 0.05, 0.5, 0.5])
    v_out = magnitude * np.exp(1j * freq / 1e9)
    assert figures(synthetic(tmp_path, freq, v_out))["rej_5g8_db"] == pytest.approx(20.0, abs=1e-9)


def test_source_level_cancels(tmp_path):
    freq = sweep()
    v_out = 1 / (1 + 1j * (freq - post.F0) / 1e9)
    one = figures(synthetic(tmp_path / "one", freq, v_out))
    two = figures(synthetic(tmp_path / "two", freq, 3 * v_out, emf=3.0))
    expected = 10 * np.log10(1 + ((post.F0 - hpf_cell.REJECTION_STOP) / 1e9) ** 2)
    assert one["rej_5g8_db"] == pytest.approx(expected, rel=1e-9)
    assert two["rej_5g8_db"] == pytest.approx(expected, rel=1e-9)


def test_gain_at_the_stop_frequency_reads_negative(tmp_path):
    freq = sweep()
    magnitude = np.where(freq < 7e9, 0.5, 0.25)
    found = figures(synthetic(tmp_path, freq, magnitude.astype(complex)))
    assert found["rej_5g8_db"] == pytest.approx(-20 * np.log10(2), rel=1e-9)


def test_missing_raw_file_fails(tmp_path):
    assert_fails(tmp_path, "no such raw file")


def test_no_run_folder_fails():
    assert_fails(None, "SIGNOFF_DIR is not set")


def test_missing_vector_fails(tmp_path):
    freq = sweep()
    synthetic(tmp_path, freq, np.full(freq.size, 0.5 + 0j), ("frequency", "v(src)", "v(rfin)"))
    assert_fails(tmp_path, r"no vector 'v\(out\)'")


def test_nan_fails(tmp_path):
    freq = sweep()
    v_out = np.full(freq.size, 0.5 + 0j)
    v_out[100] = complex(np.nan, 0.0)
    synthetic(tmp_path, freq, v_out)
    assert_fails(tmp_path, "NaN")


def test_sweep_that_misses_the_pass_frequency_fails(tmp_path):
    freq = np.linspace(2e9, 7e9, 501)
    synthetic(tmp_path, freq, np.full(freq.size, 0.5 + 0j))
    assert_fails(tmp_path, "outside the sweep")


def test_real_run_fails(tmp_path):
    freq = sweep()
    vectors = {"frequency": freq, "v(src)": np.ones(freq.size), "v(out)": np.full(freq.size, 0.5)}
    write_raw(tmp_path / hpf_cell.REJECTION_FILE, vectors)
    assert_fails(tmp_path, "not complex")


def test_garbled_raw_file_fails(tmp_path):
    freq = sweep()
    synthetic(tmp_path, freq, np.full(freq.size, 0.5 + 0j))
    raw = tmp_path / hpf_cell.REJECTION_FILE
    text = raw.read_text()
    raw.write_text(text[:len(text) * 2 // 3])
    proc = run_module("lnameas.hpf_cell", "rejection", tmp_path, 60)
    assert proc.returncode != 0 and proc.stdout == ""
