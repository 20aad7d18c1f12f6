"""Probe insertion of the loop bench, on the schematic and the extracted core."""

import pytest

from lnameas import loop_bench

SCHEMATIC = """* cells
.subckt bias_mirror VDD GND IREF VB1 VBT
XMN helper_drain IREF GND GND sg13_hv_nmos w=32u l=1u ng=8
XMP VB1 helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6
XMPD helper_drain helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6
XRZ comp_mid GND GND rppd w=0.5u l=3u
.ends bias_mirror
"""

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core RFIN RFOUT RANGE VDD GND B1 VB1 C1
X4 GND iref xmir_helper_drain GND sg13_hv_nmos w=4u l=1u
X16 VDD xmir_helper_drain VB1 VDD sg13_hv_pmos w=10u l=0.45u
X17 xmir_helper_drain xmir_helper_drain VDD VDD sg13_hv_pmos w=10u l=0.45u
X18 VDD xmir_helper_drain xmir_helper_drain VDD sg13_hv_pmos w=10u l=0.45u
X84 VB1 xmir_helper_drain VDD VDD sg13_hv_pmos w=10u l=0.45u
X90 xmir_helper_drain xref_gate VDD VDD sg13_hv_pmos w=10u l=2u
Cw1 xmir_helper_drain GND 1e-15
.ends lna_core
"""


def test_schematic_probe():
    text, path = loop_bench.probe_netlist(SCHEMATIC)
    assert path == "xlna.xcore.xmir"
    lines = text.splitlines()
    assert "XMP VB1 loop_x VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6" in lines
    assert "Vprobe loop_x helper_drain dc 0 ac 1" in lines
    assert lines.index("Iinj 0 loop_x dc 0 ac 0") < lines.index(".ends bias_mirror")
    # the NMOS and the diode load keep the gate net
    assert any(line.startswith("XMN helper_drain IREF") for line in lines)
    assert any(line.startswith("XMPD helper_drain helper_drain VDD") for line in lines)


def test_extracted_probe_breaks_every_finger():
    text, path = loop_bench.probe_netlist(EXTRACTED)
    assert path == "xlna.xcore"
    lines = text.splitlines()
    fingers = [line for line in lines if " loop_x " in f" {line} " and "pmos" in line]
    assert [line.split()[0] for line in fingers] == ["X16", "X84"]
    # a PMOS whose drain, not gate, is the net stays as it is, and so do
    # the diode load's fingers, drain and source either way round
    assert any(line.startswith("X90 xmir_helper_drain xref_gate") for line in lines)
    assert "X17 xmir_helper_drain xmir_helper_drain VDD VDD sg13_hv_pmos w=10u l=0.45u" in lines
    assert "X18 VDD xmir_helper_drain xmir_helper_drain VDD sg13_hv_pmos w=10u l=0.45u" in lines
    assert "Vprobe loop_x xmir_helper_drain dc 0 ac 1" in lines
    assert any(line.startswith("Cw1 xmir_helper_drain GND") for line in lines)


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("XMP VB1 helper_drain", "XMQ VB1 helper_drain"),
    EXTRACTED.replace("X16 VDD xmir_helper_drain", "X16 VDD xmir_other").replace(
        "X84 VB1 xmir_helper_drain", "X84 VB1 xmir_other"),
    "* nothing\n",
])
def test_no_helper_fails(text):
    with pytest.raises(loop_bench.LoopBenchError):
        loop_bench.probe_netlist(text)


def test_core_included_only_for_the_schematic(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "lna_core.spice").write_text(
        ".include ptat_ref.spice\n.subckt lna_core A B\nR1 A B 1\n.ends lna_core\n")
    assert loop_bench.core_text(EXTRACTED, tmp_path) == ""
    core = loop_bench.core_text(SCHEMATIC, tmp_path)
    assert ".include" not in core and ".subckt lna_core A B" in core


def test_lna_leaves_out_the_cells_of_the_netlist(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "lna.spice").write_text(
        "* lna\n.include esd.spice\n.subckt lna A B\nXESD A B esd\n.ends lna\n")
    drawn = loop_bench.lna_text(EXTRACTED + ".subckt esd RFIN VDD GND\n.ends esd\n", tmp_path)
    assert ".include" not in drawn and "XESD A B esd" in drawn
    schematic = loop_bench.lna_text(EXTRACTED, tmp_path).splitlines()
    assert f".include {tmp_path / 'circuit' / 'esd.spice'}" in schematic
    assert ".subckt lna A B" in schematic


def test_filtered_top_leaves_out_a_drawn_filter(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "lna_hpf.spice").write_text(
        "* lna_hpf\n.include hpf.spice\n.subckt lna_hpf A B\nXHPF A B hpf\n.ends lna_hpf\n")
    drawn = loop_bench.lna_text(EXTRACTED + ".subckt hpf A B\n.ends hpf\n", tmp_path, "lna_hpf")
    assert ".include" not in drawn and "XHPF A B hpf" in drawn
    schematic = loop_bench.lna_text(EXTRACTED, tmp_path, "lna_hpf").splitlines()
    assert f".include {tmp_path / 'circuit' / 'hpf.spice'}" in schematic
