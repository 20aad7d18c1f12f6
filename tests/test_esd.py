"""The ESD post script on synthetic zaps with known peaks, its refusals, and
its tables against the deck, the circuit files and the kit's card."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, assert_module_fails, module_figures
from lnameas import esd
from lnameas.raw import write_raw


T = np.linspace(0.0, esd.T_STOP, 4001)
SHAPE = (1 - np.exp(-T / 5e-9)) * np.exp(-T / 150e-9)
SHAPE /= SHAPE.max()
SIGNS = dict(esd.POLARITIES)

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
# L3's current at the pulse's peak, amperes out of C1
FEED = {"rfin_pos": 0.02, "rfin_neg": 0.1, "rfin_vdd_pos": 0.01,
        "rfin_vdd_neg": 0.12, "vdd_pos": 0.03, "vdd_neg": 0.004}


def core_name(net, extracted):
    return esd.core_names(net)[1 if extracted else 0]


def zap_file(folder, pair, sign, peaks=None, *, t=T, shape=None,
             extracted=False, current=None, tester=None, feed=None,
             tag=None, drop=(), both=()):
    """One zap's raw file: every net is its peak times the pulse shape."""
    shape = SHAPE if shape is None else shape
    name, _, reference = esd.PAIRS[pair]
    zap = f"{name}_{sign}"
    peaks = PEAKS[zap] if peaks is None else peaks
    waves = {net: peaks.get(net, 0.0) * shape for net in esd.NETS}
    vectors = {"time": t}
    vectors[esd.PAIR] = np.full(t.size, float(pair)) if tag is None else tag
    vectors[esd.ZAP_CURRENT] = (SIGNS[sign] * 1.2 * shape if current is None
                                else current)
    if tester is None:
        tester = waves["vdd"] if reference == "vdd" else 0.0 * t
    vectors[esd.TESTER] = tester
    vectors[esd.COLLECTOR_FEED] = -(FEED[zap] if feed is None else feed) * shape
    for net, vector in esd.NETS.items():
        vectors[vector] = waves[net]
    for net in esd.CORE_NETS:
        vectors[core_name(net, extracted)] = peaks.get(net, 0.0) * shape
        if net in both:
            vectors[core_name(net, not extracted)] = peaks.get(net, 0.0) * shape
    for vector in drop:
        del vectors[vector]
    write_raw(Path(folder) / esd.FILE.format(sign), vectors)


def run_files(folder, pair, **kwargs):
    for sign in SIGNS:
        zap_file(folder, pair, sign, **kwargs)


def figures(folder):
    return module_figures("lnameas.esd", "esd", folder, 120)


def assert_fails(folder, message):
    assert_module_fails("lnameas.esd", "esd", folder, message, 120)


EXPECTED = {
    1: {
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
        "rfin_neg_q1_rise_k": 0.21 * esd.RTH_UNIT / 8,
        "rfin_zaps_q1_vbe_rev_v": 4.5,
        "rfin_zaps_diode_gnd_rev_v": 5.0,
        "rfin_zaps_diode_vdd_rev_v": 3.3,
        "rfin_zaps_vdd_v": 1.5,
        "worst_q1_ic_ma": 100.0,
        "worst_q1_vce_v": 3.6,
        "worst_q1_power_w": 0.21,
        "worst_q1_rise_k": 0.21 * esd.RTH_UNIT / 8,
    },
    2: {
        "rfin_vdd_neg_q1_vce_v": 3.9,
        "rfin_vdd_neg_q1_vcb_v": 2.7,
        "rfin_vdd_neg_diode_vdd_rev_v": 5.5,
        "rfin_vdd_neg_q1_ic_a": 0.12,
        "rfin_vdd_pos_q1_ic_a": 0.01,
        "rfin_zaps_q1_vbe_rev_v": 4.3,
        "rfin_zaps_q1_vcb_v": 2.7,
        "rfin_zaps_diode_vdd_rev_v": 5.5,
        "rfin_zaps_vdd_v": 2.0,
        "worst_q1_ic_ma": 120.0,
        "worst_q1_vce_v": 5.1,
        "worst_q1_power_w": 0.12 * 3.9,
    },
    3: {
        "vdd_pos_vdd_v": 2.4,
        "vdd_pos_q1_vcb_v": 2.1,
        "vdd_neg_vdd_v": 0.8,
        "vdd_zaps_vdd_v": 2.4,
        "vdd_zaps_q1_vcb_v": 2.1,
        "worst_q1_ic_ma": 30.0,
        "worst_q1_vce_v": 2.25,
        "worst_q1_power_w": 0.03 * 2.25,
        "worst_q1_rise_k": 0.03 * 2.25 * esd.RTH_UNIT / 8,
    },
}


@pytest.mark.parametrize("extracted", [False, True])
@pytest.mark.parametrize("pair", [1, 2, 3])
def test_zap_figures(tmp_path, pair, extracted):
    run_files(tmp_path, pair, extracted=extracted)
    got = figures(tmp_path)
    for name, value in EXPECTED[pair].items():
        assert got[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name


@pytest.mark.parametrize("pair, other", [(1, "vdd"), (2, "vdd"), (3, "rfin")])
def test_run_names_its_own_pair_only(tmp_path, pair, other):
    run_files(tmp_path, pair)
    got = figures(tmp_path)
    tag, pin, _ = esd.PAIRS[pair]
    assert f"{tag}_pos_zap_a" in got and f"{tag}_neg_zap_a" in got
    assert f"{pin}_zaps_vdd_v" in got
    assert not any(name.startswith(f"{other}_zaps_") for name in got)
    assert len([name for name in got if name.endswith("_zap_a")]) == 2


def test_gate_stress(tmp_path):
    # xsw: gate 0.1 V, drain (shunt_top) 2.6 V, so 2.5 V gate to drain
    run_files(tmp_path, 2)
    got = figures(tmp_path)
    assert got["gate_xgain_xsw_v"] == pytest.approx(2.5, abs=1e-6)
    assert got["rfin_vdd_neg_gate_v"] == pytest.approx(2.5, abs=1e-6)
    assert got["rfin_zaps_gate_v"] == pytest.approx(2.5, abs=1e-6)

    # xs3 (gate on GND, source on VDD) sees VDD; xmc sees its gate; xs2's
    # nets never move
    run_files(tmp_path, 3)
    got = figures(tmp_path)
    assert got["gate_xref_xs3_v"] == pytest.approx(2.4, abs=1e-6)
    assert got["gate_xesd_xmc_v"] == pytest.approx(2.4, abs=1e-6)
    assert got["gate_xref_xs2_v"] == pytest.approx(0.0, abs=1e-9)
    assert got["vdd_zaps_gate_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4.5, 3.0), (3.0, 4.5)])
def test_worst_of_the_two_signs_in_both_orders(tmp_path, first, second):
    # C1 stays at 0 V, so VCE is RFIN's swing
    zap_file(tmp_path, 1, "pos", dict(PEAKS["rfin_pos"], rfin=first, c1=0.0))
    zap_file(tmp_path, 1, "neg", dict(PEAKS["rfin_neg"], rfin=-second, c1=0.0))
    got = figures(tmp_path)
    assert got["rfin_pos_q1_vce_v"] == pytest.approx(first, abs=1e-6)
    assert got["rfin_neg_q1_vce_v"] == pytest.approx(second, abs=1e-6)
    assert got["worst_q1_vce_v"] == pytest.approx(max(first, second), abs=1e-6)
    assert got["rfin_zaps_diode_gnd_rev_v"] == pytest.approx(first, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.03, 0.011), (0.011, 0.03)])
def test_worst_q1_current_in_both_orders(tmp_path, first, second):
    zap_file(tmp_path, 3, "pos", feed=first)
    zap_file(tmp_path, 3, "neg", feed=second)
    got = figures(tmp_path)
    assert got["vdd_pos_q1_ic_a"] == pytest.approx(first, rel=1e-6)
    assert got["vdd_neg_q1_ic_a"] == pytest.approx(second, rel=1e-6)
    assert got["worst_q1_ic_ma"] == pytest.approx(1e3 * max(first, second),
                                                  rel=1e-6)


def test_q1_current_of_either_direction(tmp_path):
    # L3's current is judged by its size, into C1 or out of it
    zap_file(tmp_path, 2, "pos", feed=-0.05)
    zap_file(tmp_path, 2, "neg", feed=0.02)
    got = figures(tmp_path)
    assert got["worst_q1_ic_ma"] == pytest.approx(50.0, rel=1e-6)


def test_rise_is_power_times_the_unit_resistance_over_eight(tmp_path):
    run_files(tmp_path, 1)
    got = figures(tmp_path)
    for sign in SIGNS:
        assert got[f"rfin_{sign}_q1_rise_k"] == pytest.approx(
            got[f"rfin_{sign}_q1_power_w"] * esd.RTH_UNIT / 8, rel=1e-6)
    assert esd.RTH_UNIT == pytest.approx(11352, rel=1e-4)


def test_missing_file_fails(tmp_path):
    run_files(tmp_path, 3)
    (tmp_path / esd.FILE.format("neg")).unlink()
    assert_fails(tmp_path, "esd_neg.raw: no such raw file")


def test_files_of_two_pairs_fail(tmp_path):
    zap_file(tmp_path, 1, "pos")
    zap_file(tmp_path, 2, "neg")
    assert_fails(tmp_path, r"hold different pairs \[1, 2\]")


@pytest.mark.parametrize("tag", [np.full(T.size, 4.0), np.linspace(1, 2, T.size),
                                 np.full(T.size, 0.0)])
def test_unknown_pair_fails(tmp_path, tag):
    run_files(tmp_path, 1, tag=tag)
    assert_fails(tmp_path, r"esd_pos.raw: v\(pair_tag\) runs from .* not one of the pairs")


def test_pair_missing_fails(tmp_path):
    run_files(tmp_path, 1, drop=(esd.PAIR,))
    assert_fails(tmp_path, r"no vector 'v\(pair_tag\)'")


def test_pair_against_signoff_fails(tmp_path, monkeypatch):
    run_files(tmp_path, 2)
    monkeypatch.setenv("SIGNOFF_PAIR", "3")
    assert_fails(tmp_path, "the raw files hold pair 2, SIGNOFF_PAIR is '3'")
    monkeypatch.setenv("SIGNOFF_PAIR", "2")
    assert figures(tmp_path)["worst_q1_ic_ma"] == pytest.approx(120.0)


def test_run_that_stops_early_fails(tmp_path):
    run_files(tmp_path, 2)
    short = T < 12.1e-9
    zap_file(tmp_path, 2, "neg", t=T[short], shape=SHAPE[short],
             tag=np.full(short.sum(), 2.0))
    assert_fails(tmp_path, "esd_neg.raw: the run stops at 12 ns")


def test_zap_of_the_wrong_sign_fails(tmp_path):
    run_files(tmp_path, 1)
    zap_file(tmp_path, 1, "neg", current=1.2 * SHAPE)
    assert_fails(tmp_path, "esd_neg.raw: the zap current peaks at 1.2 A")


def test_pulse_still_flowing_fails(tmp_path):
    run_files(tmp_path, 3)
    zap_file(tmp_path, 3, "pos", current=1.2 * np.minimum(SHAPE + 0.05, 1))
    assert_fails(tmp_path, r"esd_pos.raw: 0.06\d* A still flows")


def test_wrong_pin_fails(tmp_path):
    # the zap current of a run into RFIN, with RFIN left at 0 V
    run_files(tmp_path, 1)
    zap_file(tmp_path, 1, "pos", dict(PEAKS["rfin_pos"], rfin=0.0))
    assert_fails(tmp_path, "esd_pos.raw: rfin stands at 0 V against gnd")


def test_pair_of_the_other_pin_fails(tmp_path):
    # the zaps into VDD, recorded as zaps into RFIN against GND
    zap_file(tmp_path, 1, "pos", PEAKS["vdd_pos"])
    zap_file(tmp_path, 1, "neg", PEAKS["vdd_neg"])
    assert_fails(tmp_path, "esd_neg.raw: rfin stands at 0 V against gnd")


def test_reference_off_the_tester_fails(tmp_path):
    # a zap against VDD whose tester ground is the IP's GND
    run_files(tmp_path, 2)
    zap_file(tmp_path, 2, "pos", tester=0.0 * T)
    assert_fails(tmp_path, "esd_pos.raw: vdd is up to 0.8 V off")


def test_net_missing_fails(tmp_path):
    run_files(tmp_path, 3, drop=(core_name("xgain.gate", False),))
    assert_fails(tmp_path, "net xgain.gate found as neither")


def test_net_under_both_names_fails(tmp_path):
    run_files(tmp_path, 3, both=("xref.kick",))
    assert_fails(tmp_path, "net xref.kick found as")


def test_plain_net_missing_fails(tmp_path):
    run_files(tmp_path, 1, drop=(esd.NETS["c1"],))
    assert_fails(tmp_path, r"no vector 'v\(xlna.c1\)'")


def test_garbled_value_fails(tmp_path):
    run_files(tmp_path, 1)
    path = tmp_path / esd.FILE.format("pos")
    lines = path.read_text().splitlines()
    index = lines.index("Values:") + 500
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, "is not a number")


def test_no_run_folder_fails(tmp_path):
    assert_fails(tmp_path / "absent", "not a folder")


# the deck's pin pairs and the kit's thermal resistance against the post
# script's tables

def deck_switches():
    """Resistor -> (pair that it tests, value if that pair, value if not)."""
    switches = {}
    for line in (ROOT / "benches" / "esd.sp").read_text().splitlines():
        match = re.match(r"^(R\w+) \S+ \S+ \{pair == (\d) \? (\S+) : (\S+)\}$",
                         line)
        if match:
            name, pair, closed_if, otherwise = match.groups()
            switches[name] = (int(pair), float(closed_if), float(otherwise))
    return switches


def closed(switches, name, pair):
    tested, if_pair, otherwise = switches[name]
    return (if_pair if pair == tested else otherwise) < 1


@pytest.mark.parametrize("pair", [1, 2, 3])
def test_deck_zaps_the_pins_of_each_pair(pair):
    switches = deck_switches()
    assert set(switches) == {"RZAPRFIN", "RZAPVDD", "RREFGND", "RREFVDD"}
    _, pin, reference = esd.PAIRS[pair]
    assert closed(switches, "RZAPRFIN", pair) == (pin == "rfin")
    assert closed(switches, "RZAPVDD", pair) == (pin == "vdd")
    assert closed(switches, "RREFGND", pair) == (reference == "gnd")
    assert closed(switches, "RREFVDD", pair) == (reference == "vdd")


def test_deck_writes_both_signs():
    deck = (ROOT / "benches" / "esd.sp").read_text()
    assert "VPAIR pair_tag 0 {pair}" in deck
    assert esd.PAIR in deck.lower()
    for sign, _ in esd.POLARITIES:
        assert f"write {esd.FILE.format(sign)}" in deck


def test_thermal_resistance_from_the_kit():
    card = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
            / "models" / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    body = card[card.index(".subckt npn13G2 "):card.index(".ends npn13G2")]
    assert re.search(r"selft=1\b", body)
    rth = re.search(r"^\+ rth = '(.*)'$", body, re.MULTILINE).group(1)
    assert rth == "1*selft*3.26E+03*(4/Nx)**0.9"
    assert esd.RTH_UNIT == pytest.approx(
        eval(rth, {}, {"selft": 1, "Nx": esd.Q1_UNIT_NX}), rel=1e-12)


def test_q1_is_eight_units_of_the_thermal_size():
    text = (ROOT / "circuit" / "gain_stage.spice").read_text()
    units = re.findall(r"^XQ1\w* C1 B1 E1 GND npn13G2 Nx=(\d+)$", text,
                       re.MULTILINE)
    assert units == [str(esd.Q1_UNIT_NX)] * esd.Q1_UNITS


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
    for vector in (esd.PAIR, esd.ZAP_CURRENT, esd.TESTER, esd.COLLECTOR_FEED):
        assert vector in deck, vector
    nets = {net for _, *ends in esd.HV_MOS for net in ends} - {"gnd"}
    for net in nets:
        if net in esd.NETS:
            assert esd.NETS[net] in deck, net
        else:
            assert net in esd.CORE_NETS, net
            for name in esd.core_names(net):
                assert name in deck, name
