"""The crossings report: what it reads from `signoff sim` and what it refuses."""

import subprocess

import pytest

from lnameas import crossings

OUTPUT = """ac slow_cold temp=105.0: gain_hi_db=16.6, step_db=9.9
ac slow_cold temp=105.0 mismatch: gain_hi_db=15.5..17.9(sigma 0.6)
row gain_step, met: 9.9 dB (at least 8, at most 12) at slow_cold temp=105.0
row rejection_5g8, missed: 8.9 dB (at least 10) at slow_cold temp=105.0
row nf_typical, missed: 4.6 dB (at most 4) at slow_cold temp=105.0
row s11_high, missed: -7.5 dB (at most -8) at slow_cold temp=105.0
Not a sign-off. Configured netlists; runs in build/signoff/x
"""

KINDS = ({"rejection_5g8", "nf_typical"}, {"nf_typical": {"tt"}})


def fake_run(stdout, returncode=0):
    def run(words, **_):
        return subprocess.CompletedProcess(words, returncode, stdout, "")
    return run


def test_run_reads_figures_rows_and_netlist(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run(OUTPUT))
    item = crossings.run("ac", "slow_cold", "temp=105", KINDS)
    assert item["command"] == (f"signoff sim {crossings.CONFIG} ac --corner slow_cold "
                               "--at temp=105")
    assert item["figures"] == "gain_hi_db=16.6, step_db=9.9"
    assert item["mismatch"] == "gain_hi_db=15.5..17.9(sigma 0.6)"
    assert item["netlist"] == "Configured netlists"
    # the typical-only row is not judged at a crossing; the stretch row is marked
    assert [row.split(":")[0] for row in item["rows"]] == [
        "gain_step", "rejection_5g8 (stretch)", "s11_high"]


def test_report_lists_only_binding_misses(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run(OUTPUT))
    item = crossings.run("ac", "slow_cold", "temp=105", KINDS)
    results = {("lna", bench): [("ss, 105 C", item)] for bench in crossings.BENCHES}
    results[("lna_hpf", "ac")] = [("ss, 105 C", item)]
    text = crossings.report(results)
    misses = text.split("## Rows missed at a crossing")[1]
    assert "- ss, 105 C, bench ac: row s11_high" in misses
    assert "- ss, 105 C, lna_hpf, bench ac: row s11_high" in misses
    assert "rejection_5g8" not in misses and "gain_step" not in misses
    assert f"$ {item['command']}" in text
    assert "## Bench ac\n" in text and "## lna_hpf, bench ac\n" in text


@pytest.mark.parametrize("output", [
    "Error: no such corner\n",
    OUTPUT.replace("ac slow_cold temp=105.0: ", "noise slow_cold temp=105.0: "),
    OUTPUT.replace("Not a sign-off. Configured netlists; runs in build/signoff/x\n", ""),
])
def test_run_without_figures_fails(monkeypatch, output):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run(output, 1))
    with pytest.raises(crossings.CrossingError):
        crossings.run("ac", "slow_cold", "temp=105", KINDS)


def test_run_names_the_view_configuration(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_run(OUTPUT))
    item = crossings.run("ac", "slow_cold", "temp=105", KINDS, crossings.HPF_CONFIG)
    assert item["command"].startswith(f"signoff sim {crossings.HPF_CONFIG} ac ")


def test_row_kinds_read_the_limits():
    stretch, corners = crossings.row_kinds()
    assert {"rejection_5g8", "nf_typical"} <= stretch
    assert corners["supply_current"] == {"tt"}
    assert "gain_high" not in corners and "gain_high" not in stretch
