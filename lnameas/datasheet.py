"""Datasheet tables and plots: python -m lnameas.datasheet.

Runs every bench at the three corners of the lock (and the mismatch rows)
through `signoff sim`, then writes doc/datasheet_tables.rst and the plots in
doc/plots/ from those runs.
"""

import csv
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import post, rf, sparams
from .raw import RawFileError, read_raw, read_vectors

CONFIG = "signoff/datasheet/lna_datasheet.toml"
LIMITS = ("signoff/lna.limits.toml", "signoff/lna.toml")
CORNERS = ("tt", "slow_cold", "fast_hot")
BENCHES = ("ac", "noise", "sp", "tran", "startup", "kick", "loop", "range_edges", "tones", "esd",
           "ref", "model", "ripple", "recovery", "brownout", "blocker", "noise_parts")
MISMATCH_BENCHES = ("ac", "sp")
NOMINAL = Path("build/datasheet/nominal")
MISMATCH = Path("build/datasheet/mismatch")
TABLES = Path("doc/datasheet_tables.rst")
PLOTS = Path("doc/plots")
CORES = "4"

# the front-filtered view: its own rows, and the blocker beside lna's
HPF_CONFIG = "signoff/lna_hpf.toml"
HPF_LIMITS = ("signoff/lna_hpf.limits.toml",)
HPF_BENCHES = ("ac", "noise", "sp", "kick", "startup", "p1db", "blocker")
HPF = Path("build/datasheet/hpf")
HPF_TABLES = Path("doc/datasheet_hpf_tables.rst")
BLOCKER_CORNERS = ("tt", "slow_cold")
BLOCKER_FIGURES = ("wanted_change_db", "q1_mean_free_ua", "q1_mean_ua")

MODEL_ROWS = {"p1db_high", "p1db_low"}
AGREEMENT_ROWS = {"model_agreement", "p1db_fit"}


class DatasheetError(Exception):
    """A run failed or a figure is missing."""


def nominal_command():
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
            "--samples", "0", "--out", str(NOMINAL), "-j", CORES]


def mismatch_command():
    return ["signoff", "sim", "signoff/lna.toml", *MISMATCH_BENCHES, "--corner",
            ",".join(CORNERS), "--samples", "10", "--out", str(MISMATCH), "-j", CORES]


def simulate(words, missed_rows=False):
    """Run signoff sim. With missed_rows, an exit of 1 passes when the run
    measured every row and only missed some, which the tables then show."""
    done = subprocess.run(words, capture_output=True, text=True)
    if done.returncode == 0 or (missed_rows and only_missed(done)):
        return
    raise DatasheetError(f"{' '.join(words)} failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")


def only_missed(done):
    rows = re.findall(r"^row \w+, ([\w ()]+):", done.stdout, re.M)
    return (done.returncode == 1 and "\nNot a sign-off." in done.stdout
            and any(verdict == "missed" for verdict in rows)
            and all(verdict in ("met", "missed", "missed (stretch)") for verdict in rows))


def hpf_command():
    return ["signoff", "sim", HPF_CONFIG, *HPF_BENCHES, "--corner", ",".join(CORNERS),
            "--samples", "0", "--out", str(HPF), "-j", CORES]


def run_file(bench, corner, name, folder=NOMINAL):
    return folder / "spec" / bench / corner / name


# rows

def rows_of_the_specification(limits=LIMITS):
    """name -> the row's table entry, in the order of the limits files."""
    rows = {}
    for path in limits:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.setdefault(row["name"], row)
    return rows


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    else:
        text = f"<= {row['max']:g}{unit}"
    if row.get("corners") and list(row["corners"]) != list(CORNERS):
        text += f", judged at {', '.join(row['corners'])}"
    return text


def source_text(name, model_rows=MODEL_ROWS):
    if name in model_rows:
        return "model"
    if name in AGREEMENT_ROWS:
        return "model vs extracted"
    return "extracted"


def table(header, lines):
    """An RST list-table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def margin(row, value):
    """How far a figure sits inside its limit; negative outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row without a limit: {row.get('about', row)}")
    return min(sides)


def split_where(where):
    """'fast_hot depth=0.9 edge=1e-8' -> ('fast_hot', 'depth=0.9 edge=1e-8').

    A figure judged with `at` values carries them after its corner; a word
    that is neither a corner's name nor name=value is an unparsed line.
    """
    corner, *rest = where.split()
    for word in rest:
        if not re.fullmatch(r"\w+=\S+", word):
            raise DatasheetError(f"where {where!r}: {word!r} is not name=value")
    return corner, " ".join(rest)


def corner_cell(row, cases):
    """One corner's cell: the figure, or the worst of the row's `at` cases."""
    if not cases:
        return "not run"
    if len(cases) == 1:
        return f"{cases[0][1]:.4g}"
    case, value = min(cases, key=lambda item: margin(row, item[1]))
    return f"{value:.4g} (worst of {len(cases)}, {case})"


def rows_table(rows, values, model_rows=MODEL_ROWS):
    found = defaultdict(lambda: defaultdict(list))
    for value in values:
        if "sample" in value["where"]:
            continue
        corner, case = split_where(value["where"])
        found[value["row"]][corner].append((case, float(value["value"])))
    lines = []
    for name, row in rows.items():
        if row.get("samples"):
            continue
        cells = [corner_cell(row, found[name][c]) for c in CORNERS]
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append([name, row.get("about", ""), limit_text(row), *cells,
                      source_text(name, model_rows), kind])
    return table(["Row", "What", "Limit", *CORNERS, "From", "Kind"], lines)


def mismatch_table(rows, values):
    spread = defaultdict(list)
    for value in values:
        match = re.match(r"(\w+) sample \d+$", value["where"])
        if match:
            spread[(value["row"], match.group(1))].append(float(value["value"]))
    lines = []
    for name, row in rows.items():
        if not row.get("samples"):
            continue
        cells = []
        for corner in CORNERS:
            samples = spread.get((name, corner))
            cells.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)})"
                         if samples else "not run")
        lines.append([name, limit_text(row), *cells])
    return table(["Row", "Limit", *(f"{c} (samples)" for c in CORNERS)], lines)


# noise contributions

NOISE_GROUPS = (
    ("coil losses (L1, L2, L3)", lambda device: device["where"] == "coils"),
    ("Q1 (eight units)", lambda device: device["model"] == "npn13g2"
     and device["nets"][0] == "c1" and device["nets"][2] == "rfin"),
    ("tank loss XRDQ", lambda device: device["model"] == "rppd"
     and set(device["nets"][:2]) == {"c1", "vtank"}),
    ("base damping", lambda device: "xgain_damp_mid" in device["nets"]),
    ("buffer", lambda device: any(n.startswith("xbuf_") or n == "vbt" for n in device["nets"])
     or (device["model"] == "npn13g2" and device["nets"][1] == "c1")),
    ("range switch and shunt", lambda device: any(
        n.startswith(("xgain_shunt", "xgain_gate")) or n == "range" for n in device["nets"])),
    ("bias network (PTAT, mirror, reference HBT)", lambda device: any(
        n.startswith(("xref_", "xmir_")) or n in ("iref", "vb1", "b1", "xgain_ref_emit")
        for n in device["nets"])),
    ("sampler load", lambda device: device["where"] == "load"),
)


def core_devices(netlist):
    """Instance name -> (model, nets) of lna_core in an extracted netlist."""
    devices = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = (plain[-1], plain[:-1])
    if not devices:
        raise DatasheetError(f"{netlist}: no lna_core devices")
    return devices


def noise_contributions(raw, netlist):
    """Share of the output noise power at 7.875 GHz of each group, in %."""
    vectors = read_raw(raw, rename_repeats=True)
    freq = vectors["frequency"]
    total = rf.at(freq, np.real(vectors["onoise_spectrum"]), post.F0) ** 2
    names = [n for n in vectors if n.startswith("onoise_") and n != "onoise_spectrum"]
    # a device's own line; its sources follow as NAME_SOURCE
    devices = [n for n in names if not any(
        n != other and n.startswith(other + "_") for other in names)]
    core = core_devices(netlist)
    shares = defaultdict(float)
    for name in devices:
        power = rf.at(freq, np.real(vectors[name]), post.F0) ** 2
        match = re.match(r"onoise_\w\.xlna\.xcore\.(x\d+)\.", name)
        if match:
            if match.group(1) not in core:
                raise DatasheetError(f"{name}: no device {match.group(1)} in {netlist}")
            model, nets = core[match.group(1)]
            device = {"where": "core", "model": model, "nets": nets}
        elif ".xcoils." in name:
            device = {"where": "coils", "model": "", "nets": []}
        elif ".xload." in name:
            device = {"where": "load", "model": "", "nets": []}
        else:
            device = {"where": "other", "model": "", "nets": []}
        group = next((label for label, test in NOISE_GROUPS if test(device)),
                     "other (extraction, supply lead, RANGE driver)")
        shares[group] += power
    accounted = sum(shares.values())
    if not 0.98 < accounted / total < 1.02:
        raise DatasheetError(f"{raw}: the devices hold {accounted / total:.3f} of the output noise")
    return {group: 100.0 * power / total for group, power in shares.items()}


def noise_table(shares):
    lines = [[group, f"{shares.get(group, 0.0):.1f}"] for group, _ in NOISE_GROUPS]
    lines.append(["other (extraction, supply lead, RANGE driver)",
                  f"{shares.get('other (extraction, supply lead, RANGE driver)', 0.0):.1f}"])
    return table(["Part", "Share of output noise at 7.875 GHz (%)"], lines)


# plots

def axes_of(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return plt, figure, axes


def save(plt, figure, axes, name):
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / name, metadata={
        "Description": "Generated by make datasheet (lnameas/datasheet.py)"})
    plt.close(figure)


STYLES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


def plot_gain_and_match():
    gain = axes_of("Voltage gain V(RFOUT)/V(RFIN), extracted core",
                   "frequency (GHz)", "gain (dB)")
    match = axes_of("Input match, extracted core", "frequency (GHz)", "S11 (dB)")
    for corner in CORNERS:
        for tag, file_name, color in (("high", post.AC_FILE_HI, "C0"), ("low", post.AC_FILE_LO, "C1")):
            freq, v_in, v_out = read_vectors(run_file("ac", corner, file_name),
                                             post.AC_FREQ, post.AC_IN, post.AC_OUT)
            keep = freq <= 14e9
            label = f"{tag}, {corner}"
            gain[2].plot(freq[keep] / 1e9, rf.gain_db(v_out, v_in)[keep],
                         STYLES[corner], color=color, label=label)
            match[2].plot(freq[keep] / 1e9, rf.s11_db(v_in, post.AC_EMF, post.AC_Z0)[keep],
                          STYLES[corner], color=color, label=label)
    for plt, figure, axes in (gain, match):
        axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.9")
    save(*gain, "gain.png")
    save(*match, "s11.png")


def plot_noise():
    plt, figure, axes = axes_of("Noise figure, high range, extracted core",
                                "frequency (GHz)", "NF (dB)")
    for corner in CORNERS:
        freq, inoise = read_vectors(run_file("noise", corner, post.NOISE_FILE),
                                    post.NOISE_FREQ, post.NOISE_INOISE)
        nf = rf.nf_db(np.real(inoise), post.NOISE_R_SOURCE,
                      post.NOISE_T0, post.NOISE_SOURCE_IN_DECK)
        axes.plot(freq / 1e9, nf, STYLES[corner], color="C0", label=corner)
    axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.9")
    save(plt, figure, axes, "nf.png")


def plot_mu():
    plt, figure, axes = axes_of("Stability factor mu, 50 ohm ports, extracted core",
                                "frequency (GHz)", "mu")
    for corner in CORNERS:
        for tag, file_name, color in (("high", sparams.SP_FILE_HI, "C0"), ("low", sparams.SP_FILE_LO, "C1")):
            network = sparams.network_from_raw(run_file("sp", corner, file_name))
            mu = sparams.network_mu(network)
            keep = network.f >= post.SP_BAND[0]
            axes.semilogx(network.f[keep] / 1e9, mu[keep], STYLES[corner], color=color,
                          label=f"{tag}, {corner}")
    axes.axhline(1.1, color="k", linewidth=0.8)
    axes.set_ylim(0.9, 4.0)
    save(plt, figure, axes, "mu.png")


def plot_startup():
    plt, figure, axes = axes_of("Supply current during a 100 us ramp, extracted core",
                                "time (us)", "IDD (mA)")
    for corner in CORNERS:
        time, idd = read_vectors(run_file("startup", corner, post.STARTUP_FILE),
                                 post.STARTUP_TIME, post.STARTUP_IDD)
        axes.plot(time * 1e6, -idd * 1e3,
                  STYLES[corner], color="C0", label=corner)
    save(plt, figure, axes, "startup.png")


def plot_rejection_and_noise():
    """lna's and lna_hpf's gain from the EMF, each against its own at F0, over
    their noise figures, at the three corners, in one picture."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (rejection, noise) = plt.subplots(2, 1, figsize=(5.0, 6.0), dpi=100)
    rejection.set_title("High-range gain from the EMF against 7.875 GHz, and NF, "
                        "extracted core", fontsize=8)
    rejection.set_ylabel("relative gain (dB)")
    noise.set_xlabel("frequency (GHz)")
    noise.set_ylabel("NF (dB)")
    for view, folder, color in (("lna", NOMINAL, "C0"), ("lna_hpf", HPF, "C3")):
        for corner in CORNERS:
            label = f"{view}, {corner}"
            freq, v_out = read_vectors(run_file("ac", corner, post.AC_FILE_HI, folder),
                                       post.AC_FREQ, post.AC_OUT)
            gain = rf.gain_db(v_out, post.AC_EMF)
            reference = rf.at(freq, gain, post.F0)
            keep = (freq >= 2e9) & (freq <= 12e9)
            rejection.plot(freq[keep] / 1e9, gain[keep] - reference, STYLES[corner],
                           color=color, label=label)
            freq, inoise = read_vectors(run_file("noise", corner, post.NOISE_FILE, folder),
                                        post.NOISE_FREQ, post.NOISE_INOISE)
            nf = rf.nf_db(np.real(inoise), post.NOISE_R_SOURCE,
                          post.NOISE_T0, post.NOISE_SOURCE_IN_DECK)
            noise.plot(freq / 1e9, nf, STYLES[corner], color=color, label=label)
    for low, high in (post.AC_ISM, post.AC_WLAN, (5.725e9, 5.875e9)):
        rejection.axvspan(low / 1e9, high / 1e9, color="0.85")
    for axes in (rejection, noise):
        axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.93")
        axes.set_xlim(2, 12)
        axes.grid(True, alpha=0.3)
    rejection.axhline(-20, color="k", linewidth=0.8)
    noise.axhline(5, color="k", linewidth=0.8)
    rejection.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "rejection_hpf.png", metadata={
        "Description": "Generated by make datasheet (lnameas/datasheet.py)"})
    plt.close(figure)


def post_figures(path):
    """The 'name = number' lines of a post script's log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def blocker_run(folder, corner):
    """The one blocker run of a corner, whatever `at` level it was made at."""
    runs = sorted((folder / "spec" / "blocker").glob(f"{corner}_blocker_dbm_*"))
    if len(runs) != 1:
        raise DatasheetError(f"{folder}: {len(runs)} blocker runs at {corner}, not one")
    level = runs[0].name.rsplit("_", 1)[1]
    figures = post_figures(runs[0] / "post.log")
    missing = [name for name in BLOCKER_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{runs[0]}: no {', '.join(missing)} in post.log")
    return float(level), figures


def blocker_table():
    lines = []
    for view, folder in (("lna", NOMINAL), ("lna_hpf", HPF)):
        for corner in BLOCKER_CORNERS:
            level, figures = blocker_run(folder, corner)
            lines.append([view, corner, f"{level:g}", *(f"{figures[name]:.4g}"
                                                         for name in BLOCKER_FIGURES)])
    return table(["View", "Corner", "Blocker (dBm)", "Wanted change (dB)",
                  "Q1 without (uA)", "Q1 with (uA)"], lines)


def write_hpf_tables():
    rows = rows_of_the_specification(HPF_LIMITS)
    text = TABLES_HEADER
    text += ".. _hpf-rows-table:\n\nRows of lna_hpf at the corners\n------------------------------\n\n"
    text += (f"From ``{' '.join(hpf_command())}``. \"extracted\" is the drawn core's and the "
             "drawn filter cell's extraction with the coil models.\n\n")
    text += rows_table(rows, read_values(HPF), model_rows=set())
    text += "\n.. _blocker-table:\n\nWanted tone under a 5.8 GHz blocker\n-----------------------------------\n\n"
    text += (f"From the blocker bench of ``{' '.join(nominal_command())}`` (lna) and of the "
             "run above (lna_hpf), each at its own row's blocker level, high range, extracted "
             "core. A -50 dBm wanted tone at 7.875 GHz; Q1's mean current without and with "
             "the blocker.\n\n")
    text += blocker_table()
    HPF_TABLES.write_text(text)


# the generated file

TABLES_HEADER = """.. Generated by `make datasheet` (lnameas/datasheet.py). Do not edit by hand.

"""


def write_tables():
    rows = rows_of_the_specification()
    nominal = read_values(NOMINAL)
    mismatch = read_values(MISMATCH)
    shares = noise_contributions(run_file("noise_parts", "tt", "noise_parts.raw"),
                                 run_file("noise_parts", "tt", "cells.spice"))
    text = TABLES_HEADER
    text += ".. _rows-table:\n\nRows at the corners\n-------------------\n\n"
    text += (f"From ``{' '.join(nominal_command())}``. \"extracted\" is the drawn core's "
             "extraction with the coil models; \"model\" is the behavioural model, fitted at the "
             "corner by the model bench to that extracted core.\n\n")
    text += rows_table(rows, nominal)
    text += "\n.. _mismatch-table:\n\nMismatch\n--------\n\n"
    text += (f"From ``{' '.join(mismatch_command())}``, the least and greatest value of the "
             "fixed-seed samples at each corner, extracted core.\n\n")
    text += mismatch_table(rows, mismatch)
    text += "\n.. _noise-table:\n\nNoise contributions\n-------------------\n\n"
    text += ("From the noise_parts bench of the same run at tt, high range, extracted core. "
             "Shares of the output noise power at 7.875 GHz; the 50 ohm source is left out.\n\n")
    text += noise_table(shares)
    TABLES.write_text(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--no-run"]):
        print("usage: python -m lnameas.datasheet [--no-run]", file=sys.stderr)
        return 2
    try:
        if not argv:
            simulate(nominal_command())
            simulate(mismatch_command())
            simulate(hpf_command(), missed_rows=True)
        PLOTS.mkdir(parents=True, exist_ok=True)
        write_tables()
        write_hpf_tables()
        plot_rejection_and_noise()
        plot_gain_and_match()
        plot_noise()
        plot_mu()
        plot_startup()
    except (OSError, KeyError, ValueError, DatasheetError, RawFileError,
            rf.MeasurementError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: {TABLES} and the plots in {PLOTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
