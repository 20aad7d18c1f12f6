"""The ESD cell's capacitance figure on the bench's own deck with known parts, and its refusals."""

import re

import numpy as np
import pytest

from conftest import ROOT, assert_module_fails, module_figures, run_module, run_ngspice
from lnameas import esd_cell, post
from lnameas.raw import write_raw

DECK = ROOT / "benches" / "esd_cap.sp"


def run_post(folder):
    return run_module("lnameas.esd_cell", "cap", folder, 60)


def figures(folder):
    return module_figures("lnameas.esd_cell", "cap", folder, 60)


def assert_fails(folder, message):
    assert_module_fails("lnameas.esd_cell", "cap", folder, message, 60)


def bench_with(folder, parts):
    """The bench deck with the cell and its supply swapped for known parts."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^(\.include|XSUP|XESD) .*\n", "", text)
    folder.mkdir(exist_ok=True)
    deck = folder / "esd_cap.sp"
    deck.write_text(text.replace("\n.control", f"\n{parts}\n.control"))
    run_ngspice(deck, folder)
    return folder


def test_deck_matches_the_post():
    text = DECK.read_text()
    assert re.search(r"(?m)^RSRC src rfin (\S+)$", text).group(1) == f"{esd_cell.CAP_R:g}"
    assert re.search(rf"(?m)^write {esd_cell.CAP_FILE} v\(src\) v\(rfin\)$", text)


def test_known_capacitor(tmp_path):
    found = figures(bench_with(tmp_path, "CDUT rfin 0 47f"))
    assert found["rfin_cap_ff"] == pytest.approx(47.0, rel=1e-4)
    assert found["rfin_g_us"] == pytest.approx(0.0, abs=1e-3)


def test_twice_the_capacitor_reads_twice(tmp_path):
    one = figures(bench_with(tmp_path / "one", "CDUT rfin 0 30f"))
    two = figures(bench_with(tmp_path / "two", "CDUT rfin 0 60f"))
    assert two["rfin_cap_ff"] / one["rfin_cap_ff"] == pytest.approx(2.0, rel=1e-4)


def test_capacitor_with_loss_to_vdd(tmp_path):
    # 10 kohm beside it, and the capacitor to a DC supply rather than to GND
    parts = "VHOLD hold 0 dc 1.5\nCDUT rfin hold 40f\nRLOSS rfin 0 10k"
    found = figures(bench_with(tmp_path, parts))
    assert found["rfin_cap_ff"] == pytest.approx(40.0, rel=1e-4)
    assert found["rfin_g_us"] == pytest.approx(100.0, rel=1e-4)


def test_inductor_reads_negative(tmp_path):
    found = figures(bench_with(tmp_path, "LDUT rfin 0 10n"))
    expected = -1 / ((2 * np.pi * post.F0) ** 2 * 10e-9) * 1e15
    assert found["rfin_cap_ff"] == pytest.approx(expected, rel=1e-4)


def synthetic(folder, freq, v_node, names=("frequency", "v(src)", "v(rfin)")):
    vectors = dict(zip(names, (freq, np.ones_like(v_node), v_node)))
    write_raw(folder / esd_cell.CAP_FILE, vectors)
    return folder


def test_synthetic_capacitor_in_both_places(tmp_path):
    freq = np.linspace(7.375e9, 8.375e9, 11)
    y = 2j * np.pi * freq * 25e-15
    v_node = 1 / (1 + esd_cell.CAP_R * y)
    assert figures(synthetic(tmp_path, freq, v_node))["rfin_cap_ff"] == pytest.approx(25.0, rel=1e-6)


def test_missing_raw_file_fails(tmp_path):
    assert_fails(tmp_path, "no such raw file")


def test_no_run_folder_fails():
    assert_fails(None, "SIGNOFF_DIR is not set")


def test_garbled_raw_file_fails(tmp_path):
    bench_with(tmp_path, "CDUT rfin 0 47f")
    raw = tmp_path / esd_cell.CAP_FILE
    text = raw.read_text()
    raw.write_text(text[:len(text) * 2 // 3])
    proc = run_post(tmp_path)
    assert proc.returncode != 0 and proc.stdout == ""


def test_missing_vector_fails(tmp_path):
    freq = np.linspace(7.375e9, 8.375e9, 11)
    synthetic(tmp_path, freq, np.full(freq.size, 0.9 + 0.1j), ("frequency", "v(src)", "v(out)"))
    assert_fails(tmp_path, r"no vector 'v\(rfin\)'")


def test_sweep_that_misses_the_centre_fails(tmp_path):
    freq = np.linspace(1e9, 5e9, 11)
    synthetic(tmp_path, freq, np.full(freq.size, 0.9 + 0.1j))
    assert_fails(tmp_path, "outside the sweep")


def test_real_run_fails(tmp_path):
    freq = np.linspace(7.375e9, 8.375e9, 11)
    synthetic(tmp_path, freq, np.full(freq.size, 0.9))
    assert_fails(tmp_path, "not complex")


def test_zero_node_voltage_fails(tmp_path):
    freq = np.linspace(7.375e9, 8.375e9, 11)
    synthetic(tmp_path, freq, np.zeros(freq.size, dtype=complex))
    assert_fails(tmp_path, "node voltage is zero")
