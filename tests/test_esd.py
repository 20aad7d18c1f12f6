"""The ESD post script on synthetic zaps with known peaks, its refusals, and
its list of hv MOS against the circuit files."""

from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, assert_module_fails, module_figures
from lnameas import esd
from lnameas.raw import write_raw


T = np.linspace(0.0, esd.T_STOP, 4001)
SHAPE = (1 - np.exp(-T / 5e-9)) * np.exp(-T / 150e-9)
SHAPE /= SHAPE.max()

# peak of each net in each zap, volts against the IP's ground
PEAKS = {
    "rfin_pos": {"rfin": 5.0, "vdd": 1.5, "b1": 0.5, "c1": 1.4, "vb1": 0.4,
                 "xref.gate": 1.2, "xesd.trig": 1.5},
    "rfin_neg": {"rfin": -4.0, "vdd": -0.7, "b1": -2.6, "c1": -1.9,
                 "vb1": -2.5},
    "rfin_vdd_pos": {"rfin": 4.5, "vdd": -0.8, "b1": 0.2, "c1": -0.6},
    "rfin_vdd_neg": {"rfin": -3.5, "vdd": 2.0, "b1": -2.3, "c1": 0.4,
                     "xgain.gate": 0.1, "xgain.shunt_top": 2.6},
    "vdd_pos": {"vdd": 2.4, "rfin": 0.05, "b1": 0.2, "c1": 2.3,
                "xesd.trig": 2.4, "range": 1.1},
    "vdd_neg": {"vdd": -0.8, "b1": -0.4, "c1": -0.8, "vb1": -0.4},
}


def core_name(net, extracted):
    return esd.core_names(net)[1 if extracted else 0]


def zap_file(folder, tag, peaks=None, *, t=T, shape=None, extracted=False,
             current=None, tester=None, drop=(), both=()):
    """One zap's raw file: every net is its peak times the pulse shape."""
    shape = SHAPE if shape is None else shape
    peaks = PEAKS[tag] if peaks is None else peaks
    _, pin, reference, polarity = next(z for z in esd.ZAPS if z[0] == tag)
    waves = {net: peaks.get(net, 0.0) * shape for net in esd.NETS}
    vectors = {"time": t}
    vectors[esd.ZAP_CURRENT] = (polarity * 1.2 * shape if current is None
                                else current)
    if tester is None:
        tester = waves["vdd"] if reference == "vdd" else 0.0 * t
    vectors[esd.TESTER] = tester
    # Q1's collector current, 0.1 A at the pulse's peak
    vectors[esd.COLLECTOR_FEED] = -0.1 * shape
    for net, name in esd.NETS.items():
        vectors[name] = waves[net]
    for net in esd.CORE_NETS:
        vectors[core_name(net, extracted)] = peaks.get(net, 0.0) * shape
        if net in both:
            vectors[core_name(net, not extracted)] = peaks.get(net, 0.0) * shape
    for name in drop:
        del vectors[name]
    write_raw(Path(folder) / esd.FILE.format(tag), vectors)


def all_files(folder, peaks=None, **kwargs):
    for tag, *_ in esd.ZAPS:
        zap_file(folder, tag, (peaks or {}).get(tag), **kwargs)


def figures(folder):
    return module_figures("lnameas.esd", "esd", folder, 120)


def assert_fails(folder, message):
    assert_module_fails("lnameas.esd", "esd", folder, message, 120)


@pytest.mark.parametrize("extracted", [False, True])
def test_zap_figures(tmp_path, extracted):
    all_files(tmp_path, extracted=extracted)
    got = figures(tmp_path)
    expected = {
        "rfin_pos_zap_a": 1.2,
        "rfin_pos_rfin_v": 5.0,
        "rfin_pos_q1_vbe_rev_v": 4.5,
        "rfin_pos_q1_vce_v": 3.6,
        "rfin_pos_q1_vcb_v": 0.9,
        "rfin_pos_diode_gnd_rev_v": 5.0,
        "rfin_pos_diode_vdd_rev_v": 0.0,
        "rfin_neg_q1_vbe_fwd_v": 1.4,
        "rfin_neg_q1_vbe_rev_v": 0.0,
        "rfin_neg_q1_vce_v": 2.1,
        "rfin_neg_diode_vdd_rev_v": 3.3,
        "rfin_neg_vb1_v": 2.5,
        "rfin_neg_q1_ic_a": 0.1,
        "rfin_neg_q1_power_w": 0.21,
        "rfin_vdd_neg_q1_vce_v": 3.9,
        "rfin_vdd_neg_q1_vcb_v": 2.7,
        "rfin_vdd_neg_diode_vdd_rev_v": 5.5,
        "vdd_pos_vdd_v": 2.4,
        "vdd_pos_q1_vcb_v": 2.1,
        "vdd_neg_vdd_v": 0.8,
        "rfin_zaps_q1_vbe_rev_v": 4.5,
        "rfin_zaps_q1_vce_v": 5.1,
        "rfin_zaps_diode_gnd_rev_v": 5.0,
        "rfin_zaps_diode_vdd_rev_v": 5.5,
        "rfin_zaps_vdd_v": 2.0,
        "vdd_zaps_vdd_v": 2.4,
        "vdd_zaps_q1_vce_v": 2.25,
    }
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


def test_gate_stress(tmp_path):
    # xsw: gate 0.1 V, drain (shunt_top) 2.6 V, so 2.5 V gate to drain;
    # xs3 (gate on GND, source on VDD) sees VDD; xmc sees its gate; xs2's
    # nets never move.
    all_files(tmp_path)
    got = figures(tmp_path)
    assert got["gate_xgain_xsw_v"] == pytest.approx(2.5, abs=1e-6)
    assert got["gate_xref_xs3_v"] == pytest.approx(2.4, abs=1e-6)
    assert got["gate_xesd_xmc_v"] == pytest.approx(2.4, abs=1e-6)
    assert got["gate_xref_xs2_v"] == pytest.approx(0.0, abs=1e-9)
    assert got["rfin_vdd_neg_gate_v"] == pytest.approx(2.5, abs=1e-6)
    assert got["rfin_zaps_gate_v"] == pytest.approx(2.5, abs=1e-6)
    assert got["vdd_zaps_gate_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4.5, 3.0), (3.0, 4.5)])
def test_worst_of_the_rfin_zaps_in_both_orders(tmp_path, first, second):
    peaks = {"rfin_pos": dict(PEAKS["rfin_pos"], rfin=first, b1=0.0),
             "rfin_vdd_pos": dict(PEAKS["rfin_vdd_pos"], rfin=second, b1=0.0)}
    all_files(tmp_path, peaks)
    got = figures(tmp_path)
    assert got["rfin_pos_q1_vbe_rev_v"] == pytest.approx(first, abs=1e-6)
    assert got["rfin_vdd_pos_q1_vbe_rev_v"] == pytest.approx(second, abs=1e-6)
    assert got["rfin_zaps_q1_vbe_rev_v"] == pytest.approx(max(first, second),
                                                          abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.4, 1.1), (1.1, 2.4)])
def test_worst_of_the_vdd_zaps_in_both_orders(tmp_path, first, second):
    peaks = {"vdd_pos": dict(PEAKS["vdd_pos"], vdd=first),
             "vdd_neg": dict(PEAKS["vdd_neg"], vdd=-second, c1=0.0)}
    all_files(tmp_path, peaks)
    got = figures(tmp_path)
    assert got["vdd_zaps_vdd_v"] == pytest.approx(max(first, second), abs=1e-6)


def test_missing_file_fails(tmp_path):
    all_files(tmp_path)
    (tmp_path / esd.FILE.format("vdd_neg")).unlink()
    assert_fails(tmp_path, "esd_vdd_neg.raw: no such raw file")


def test_run_that_stops_early_fails(tmp_path):
    all_files(tmp_path)
    short = T < 12.1e-9
    zap_file(tmp_path, "rfin_vdd_neg", t=T[short], shape=SHAPE[short])
    assert_fails(tmp_path, "esd_rfin_vdd_neg.raw: the run stops at 12 ns")


def test_zap_of_the_wrong_sign_fails(tmp_path):
    all_files(tmp_path)
    zap_file(tmp_path, "rfin_neg", current=1.2 * SHAPE)
    assert_fails(tmp_path, "esd_rfin_neg.raw: the zap current peaks at 1.2 A")


def test_pulse_still_flowing_fails(tmp_path):
    all_files(tmp_path)
    zap_file(tmp_path, "vdd_pos", current=1.2 * np.minimum(SHAPE + 0.05, 1))
    assert_fails(tmp_path, r"esd_vdd_pos.raw: 0.06\d* A still flows")


def test_wrong_pin_fails(tmp_path):
    # the zap current of a run into RFIN, with RFIN left at 0 V
    all_files(tmp_path)
    zap_file(tmp_path, "rfin_pos", dict(PEAKS["rfin_pos"], rfin=0.0))
    assert_fails(tmp_path, "esd_rfin_pos.raw: rfin stands at 0 V against gnd")


def test_reference_off_the_tester_fails(tmp_path):
    # a zap against VDD whose tester ground is the IP's GND
    all_files(tmp_path)
    zap_file(tmp_path, "rfin_vdd_pos", tester=0.0 * T)
    assert_fails(tmp_path, "esd_rfin_vdd_pos.raw: vdd is up to 0.8 V off")


def test_net_missing_fails(tmp_path):
    all_files(tmp_path)
    zap_file(tmp_path, "vdd_pos", drop=(core_name("xgain.gate", False),))
    assert_fails(tmp_path, "net xgain.gate found as neither")


def test_net_under_both_names_fails(tmp_path):
    all_files(tmp_path)
    zap_file(tmp_path, "vdd_pos", both=("xref.kick",))
    assert_fails(tmp_path, "net xref.kick found as")


def test_plain_net_missing_fails(tmp_path):
    all_files(tmp_path)
    zap_file(tmp_path, "rfin_neg", drop=(esd.NETS["c1"],))
    assert_fails(tmp_path, r"no vector 'v\(xlna.c1\)'")


def test_no_run_folder_fails(tmp_path):
    assert_fails(tmp_path / "absent", "not a folder")


# the post script's list of hv MOS against the circuit files

# lna and lna_core keep their nets' plain names; below them a net is
# INSTANCE.net, as in esd.NETS and esd.CORE_NETS
FLAT = ("lna", "lna_core")


def subcircuits():
    cells = {}
    for path in sorted((ROOT / "circuit").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                nodes = [w for w in words[1:] if "=" not in w]
                cells[name][1].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def circuit_hv_mos():
    """(gate, source, drain) of every hv MOS, nets named as esd names them."""
    cells = subcircuits()
    found = set()

    def walk(cell, outer, prefix):
        ports, body = cells[cell]
        assert len(ports) == len(outer), cell

        def net(node):
            if node in ports:
                return outer[ports.index(node)]
            return f"{prefix}{node}".lower()

        for instance, nodes, model in body:
            if model in cells:
                child = (prefix if model in FLAT
                         else f"{prefix}{instance}.".lower())
                walk(model, [net(node) for node in nodes], child)
            elif model.startswith("sg13_hv_"):
                drain, gate, source, _ = (net(node) for node in nodes)
                found.add((gate, source, drain))

    walk("lna", ["rfin", "rfout", "vdd", "gnd", "range"], "")
    return found


def test_every_hv_mos_is_judged():
    table = {(gate, source, drain) for _, gate, source, drain in esd.HV_MOS}
    in_circuit = circuit_hv_mos()
    assert len(in_circuit) >= 14
    assert in_circuit == table


def test_every_net_of_the_table_is_saved():
    deck = (ROOT / "benches" / "esd.sp").read_text().lower()
    nets = {net for _, *ends in esd.HV_MOS for net in ends} - {"gnd"}
    for net in nets:
        if net in esd.NETS:
            assert esd.NETS[net] in deck, net
        else:
            assert net in esd.CORE_NETS, net
            for name in esd.core_names(net):
                assert name in deck, name
