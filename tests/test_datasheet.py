import numpy as np
import pytest

from lnameas import datasheet
from lnameas.raw import write_raw

NETLIST = """* extracted core, cut down
.subckt lna_core RFIN RFOUT RANGE VDD GND B1 VB1 C1 VTANK
X1 C1 B1 RFIN GND npn13G2 Nx=1
X2 VTANK C1 GND rppd l=3.5u w=1u b=0
X3 iref xref_gate VDD VDD sg13_hv_pmos w=10u l=2u
X4 VDD C1 RFOUT GND npn13G2 Nx=1
C1 C1 GND 1f
.ends lna_core
"""


def noise_files(tmp_path, densities):
    """A noise raw file at three frequencies about 7.875 GHz and its netlist."""
    freq = np.array([7.865e9, 7.875e9, 7.885e9])
    vectors = {"frequency": freq}
    for name, density in densities.items():
        vectors[name] = np.full(3, density)
    total = np.sqrt(sum(d ** 2 for d in densities.values() if d is not None))
    vectors["onoise_spectrum"] = np.full(3, total)
    raw = tmp_path / "noise_parts.raw"
    write_raw(raw, vectors)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return raw, netlist


DEVICES = {
    "onoise_q.xlna.xcore.x1.qnpn13g2": 3.0,
    "onoise_q.xlna.xcore.x1.qnpn13g2_ic": 3.0,
    "onoise_n.xlna.xcore.x2.nr1": 2.0,
    "onoise_n.xlna.xcore.x3.nsg13_hv_pmos": 1.0,
    "onoise_q.xlna.xcore.x4.qnpn13g2": 1.0,
    "onoise_r.xlna.xcoils.r3": 4.0,
    "onoise_n.xload.xrs.nr1": 1.0,
    "onoise_r.xsup.rlead": 0.5,
}


def test_noise_groups_by_the_extracted_devices(tmp_path):
    raw, netlist = noise_files(tmp_path, {k: v for k, v in DEVICES.items()
                                          if not k.endswith("_ic")})
    shares = datasheet.noise_contributions(raw, netlist)
    total = 9 + 4 + 1 + 1 + 16 + 1 + 0.25
    assert shares["Q1 (eight units)"] == pytest.approx(100 * 9 / total)
    assert shares["tank loss XRDQ"] == pytest.approx(100 * 4 / total)
    assert shares["bias network (PTAT, mirror, reference HBT)"] == pytest.approx(100 / total)
    assert shares["buffer"] == pytest.approx(100 / total)
    assert shares["coil losses (L1, L2, L3)"] == pytest.approx(100 * 16 / total)
    assert shares["sampler load"] == pytest.approx(100 / total)
    assert sum(shares.values()) == pytest.approx(100)


def test_noise_sources_of_a_device_are_not_counted_twice(tmp_path):
    raw, netlist = noise_files(tmp_path, DEVICES)
    # the total written above counts the _ic source too; the device's own
    # line already holds it, so the devices fall short of the total
    with pytest.raises(datasheet.DatasheetError, match="output noise"):
        datasheet.noise_contributions(raw, netlist)


def test_noise_refuses_an_unknown_core_device(tmp_path):
    raw, netlist = noise_files(tmp_path, {"onoise_q.xlna.xcore.x9.qnpn13g2": 1.0})
    with pytest.raises(datasheet.DatasheetError, match="no device x9"):
        datasheet.noise_contributions(raw, netlist)


def test_core_devices_reads_models_and_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = datasheet.core_devices(path)
    assert devices["x1"] == ("npn13g2", ["c1", "b1", "rfin", "gnd"])
    assert devices["x2"] == ("rppd", ["vtank", "c1", "gnd"])
    assert "c1" not in devices


@pytest.mark.parametrize("row, text", [
    ({"min": 12, "unit": "dB"}, ">= 12 dB"),
    ({"max": -8, "unit": "dB"}, "<= -8 dB"),
    ({"min": 8, "max": 12, "unit": "dB"}, "8 to 12 dB"),
    ({"min": 1.1}, ">= 1.1"),
    ({"max": 4, "unit": "mA", "corners": ["tt"]}, "<= 4 mA, judged at tt"),
    ({"min": 12, "unit": "dB", "corners": ["tt", "slow_cold", "fast_hot"]}, ">= 12 dB"),
])
def test_limit_text(row, text):
    assert datasheet.limit_text(row) == text


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_table_spans_the_samples_in_either_order(order):
    values = [{"row": "gain_high_mismatch", "where": f"tt sample {i}", "value": str(v)}
              for i, v in enumerate([18.2, 17.5, 19.1][::order], start=1)]
    rows = {"gain_high_mismatch": {"min": 12, "unit": "dB", "samples": 10}}
    text = datasheet.mismatch_table(rows, values)
    assert "17.5 to 19.1 (3)" in text
    assert text.count("not run") == 2


def test_rows_table_says_not_run_where_a_row_has_no_figure():
    rows = {"gain_high": {"min": 12, "unit": "dB", "about": "gain"},
            "p1db_fit": {"max": 0.5, "unit": "dB", "about": "fit"}}
    values = [{"row": "gain_high", "where": corner, "value": "18.5"}
              for corner in ("tt", "slow_cold")]
    text = datasheet.rows_table(rows, values)
    assert text.count("not run") == 4
    assert text.count("18.5") == 2


def test_rows_table_shows_the_worst_of_a_rows_at_cases():
    rows = {"brownout_supply_current": {"max": 4, "unit": "mA", "about": "peak"},
            "large_vb1_high": {"min": -10, "max": 10, "unit": "mV", "about": "shift"}}
    values = [
        {"row": "brownout_supply_current", "where": "tt depth=0 edge=1e-8", "value": "3.1"},
        {"row": "brownout_supply_current", "where": "tt depth=0.9 edge=1e-7", "value": "3.6"},
        {"row": "brownout_supply_current", "where": "fast_hot depth=0.9 edge=1e-8",
         "value": "3.878"},
        {"row": "large_vb1_high", "where": "fast_hot high=1", "value": "-0.04"},
    ]
    text = datasheet.rows_table(rows, values)
    assert "3.6 (worst of 2, depth=0.9 edge=1e-7)" in text
    assert "     - 3.878\n" in text
    assert "     - -0.04\n" in text
    assert text.count("not run") == 3


def test_rows_table_takes_the_case_nearest_either_limit():
    rows = {"large_vb1_high": {"min": -10, "max": 10, "unit": "mV", "about": "shift"}}
    values = [{"row": "large_vb1_high", "where": f"tt high={i}", "value": v}
              for i, v in enumerate(["2", "-7", "5"])]
    assert "-7 (worst of 3, high=1)" in datasheet.rows_table(rows, values)


def test_rows_table_refuses_a_where_it_cannot_read():
    rows = {"gain_high": {"min": 12, "unit": "dB", "about": "gain"}}
    values = [{"row": "gain_high", "where": "tt at pair 2", "value": "18"}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table(rows, values)


# the blocker table reads each view's one run a corner

def blocker_folder(folder, level, figures):
    for corner in ("tt", "slow_cold"):
        run = folder / "spec" / "blocker" / f"{corner}_blocker_dbm_{level}"
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_blocker_run_reads_level_and_figures(tmp_path):
    figures = {"wanted_change_db": 0.69, "q1_mean_free_ua": 236.5, "q1_mean_ua": 417.1,
               "q1_change_pct": 76.4}
    blocker_folder(tmp_path, "-12.0", figures)
    level, got = datasheet.blocker_run(tmp_path, "slow_cold")
    assert level == -12.0 and got == figures


def test_blocker_run_refuses_a_missing_figure_or_two_runs(tmp_path):
    blocker_folder(tmp_path, "-12.0", {"wanted_change_db": 0.69, "q1_mean_ua": 417.1})
    with pytest.raises(datasheet.DatasheetError, match="no q1_mean_free_ua"):
        datasheet.blocker_run(tmp_path, "tt")
    (tmp_path / "spec" / "blocker" / "tt_blocker_dbm_-20.0").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="2 blocker runs at tt"):
        datasheet.blocker_run(tmp_path, "tt")


# a run of lna_hpf misses its pending rows and still counts

def completed(stdout, returncode):
    return datasheet.subprocess.CompletedProcess([], returncode, stdout, "")


RUN = ("row gain_high, met: 14.7 dB (at least 12) at slow_cold\n"
       "row rejection_5g8, missed: 14.8 dB (at least 20) at slow_cold\n"
       "Not a sign-off. Configured netlists; runs in build/datasheet/hpf/spec\n")


def test_a_run_that_only_missed_rows_counts():
    assert datasheet.only_missed(completed(RUN, 1))


@pytest.mark.parametrize("stdout, returncode", [
    (RUN.replace("missed: 14.8 dB", "not measured: 1 of 1 runs gave no value"), 1),
    (RUN.replace("Not a sign-off.", "SIGNOFF ERROR"), 1),
    (RUN.replace("missed: 14.8 dB", "met: 20.8 dB"), 1),
    (RUN, 2),
])
def test_a_failed_run_does_not_count(stdout, returncode):
    assert not datasheet.only_missed(completed(stdout, returncode))
