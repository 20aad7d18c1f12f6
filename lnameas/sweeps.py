"""Long sweeps outside CI: python -m lnameas.sweeps {model,transistors,run,report}.

model and transistors are command benches of signoff/sweeps/lna_sweeps.toml.
Both fit the model at the corner as the model bench does, then sweep the
input level, leaving their tables as CSV in the run folder. run (make sweeps)
runs them through signoff sim, keeps the tables in build/sweeps and writes the
record and its plot; report writes them again from the kept tables.
"""

import csv
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model_bench, rf
from .model_bench import RANGES, ModelBenchError

# model: 1 dB steps; transistors: 2.5 dB steps, each a short transient
MODEL_LEVELS = np.arange(-50.0, 0.5, 1.0)
TRANSISTOR_LEVELS = np.arange(-45.0, 0.5, 2.5)

# two tones 50 MHz apart about 7.875 GHz; 20 ns is a whole number of periods
# of both tones and both third-order products, so each fit stands alone
TONES = (7.85e9, 7.90e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
TWO_TONE_WINDOW = (10e-9, 30e-9)
TWO_TONE_LEVELS = np.arange(-50.0, -19.5, 5.0)   # dBm of each tone
IIP3_LEVEL = -40.0            # dBm, well inside the slope-3 region

WORKERS = 2

SWEEP_HEADER = ("range", "from", "p_dbm", "gain_db", "compression_db")
TWO_TONE_HEADER = ("range", "p_dbm", "fundamental_v", "im3_v", "iip3_dbm")


def p1db_from_sweep(levels, compression):
    """First input level where compression falls through -1 dB, interpolated;
    expansion below it is allowed."""
    levels = np.asarray(levels, dtype=float)
    compression = np.asarray(compression, dtype=float)
    below = np.nonzero(compression <= model_bench.COMPRESSION)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelBenchError("the sweep does not cross -1 dB from above")
    i = below[0]
    return float(np.interp(model_bench.COMPRESSION,
                           compression[i - 1:i + 1][::-1], levels[i - 1:i + 1][::-1]))


def iip3_dbm(p_in_dbm, fundamental, product):
    """Input IP3 from one two-tone level: Pin + (Pfund - PIM3) / 2, with the
    amplitudes of one fundamental and the third-order product beside it."""
    return p_in_dbm + 10.0 * math.log10(fundamental / product)


def compression_sweep(bench, model, levels, tag):
    """Gain (dB, RFOUT over EMF) at each level, and compression against the first."""
    def one(index):
        return bench.tone_gain(model, tag, levels[index], f"sweep{index}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gains = np.array(list(pool.map(one, range(len(levels)))))
    return gains, gains - gains[0]


def two_tone(bench, tag, p_dbm, label):
    t, v_out = bench.tones(True, tag, model_bench.dbm_to_emf(p_dbm), TONES,
                           f"two_tone_{tag}_{label}", TWO_TONE_WINDOW[1])
    fundamental = np.mean([rf.tone_amplitude(t, v_out, f, *TWO_TONE_WINDOW) for f in TONES])
    product = np.mean([rf.tone_amplitude(t, v_out, f, *TWO_TONE_WINDOW) for f in PRODUCTS])
    return fundamental, product


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def model_sweeps(folder, header, netlist, vdd, root):
    bench, _, p1db_transistors, _ = model_bench.fit(folder, header, netlist, vdd, root)
    figures, sweep_rows, tone_rows = [], [], []
    for tag in RANGES:
        gains, compression = compression_sweep(bench, True, MODEL_LEVELS, tag)
        sweep_rows += [(tag, "model", p, g, c) for p, g, c in zip(MODEL_LEVELS, gains, compression)]
        figures.append((f"p1db_{tag}_model_dbm", p1db_from_sweep(MODEL_LEVELS, compression)))
        figures.append((f"p1db_{tag}_transistors_dbm", p1db_transistors[tag]))

        for index, p_dbm in enumerate(TWO_TONE_LEVELS):
            fundamental, product = two_tone(bench, tag, p_dbm, f"level{index}")
            iip3 = iip3_dbm(p_dbm, fundamental, product)
            tone_rows.append((tag, p_dbm, fundamental, product, iip3))
            if p_dbm == IIP3_LEVEL:
                figures.append((f"iip3_{tag}_model_dbm", iip3))
    write_csv(folder / "sweep.csv", SWEEP_HEADER, sweep_rows)
    write_csv(folder / "two_tone.csv", TWO_TONE_HEADER, tone_rows)
    write_csv(folder / "figures.csv", ("name", "value"), figures)
    return figures


def transistor_sweeps(folder, header, netlist, vdd, root):
    bench, _, p1db_transistors, _ = model_bench.fit(folder, header, netlist, vdd, root)
    figures, rows = [], []
    for tag in RANGES:
        for model in (False, True):
            source = "model" if model else "transistors"
            gains, compression = compression_sweep(bench, model, TRANSISTOR_LEVELS, tag)
            rows += [(tag, source, p, g, c) for p, g, c in zip(TRANSISTOR_LEVELS, gains, compression)]
            figures.append((f"p1db_{tag}_{source}_sweep_dbm",
                            p1db_from_sweep(TRANSISTOR_LEVELS, compression)))
        figures.append((f"p1db_{tag}_transistors_bisection_dbm", p1db_transistors[tag]))
    write_csv(folder / "sweep.csv", SWEEP_HEADER, rows)
    write_csv(folder / "figures.csv", ("name", "value"), figures)
    return figures


# make sweeps

CONFIG = "signoff/sweeps/lna_sweeps.toml"
RUNS = (("sweep_transistors", ("tt",)),
        ("sweep_model", ("tt", "slow_cold", "fast_hot")))
RANGE_NAMES = {"hi": "high", "lo": "low"}


def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]


def run_bench(bench, corners, keep):
    """Run one bench at its corners in turn (each run empties the bench's
    folders) and keep each corner's CSV files under keep/BENCH_CORNER."""
    kept = {}
    for corner in corners:
        done = subprocess.run(command(bench, corner), capture_output=True, text=True)
        folder = Path("build/signoff") / f"lna_sweeps.sim.{bench}" / "spec" / bench / corner
        if done.returncode != 0 or not (folder / "figures.csv").is_file():
            raise ModelBenchError(f"{' '.join(command(bench, corner))} failed:\n"
                                  f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
        target = keep / f"{bench}_{corner}"
        shutil.rmtree(target, ignore_errors=True)
        target.mkdir(parents=True)
        for name in ("sweep.csv", "two_tone.csv", "figures.csv", "lna_model.spice"):
            if (folder / name).is_file():
                shutil.copy(folder / name, target / name)
        kept[corner] = target
    return bench, kept


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def read_figures(folder):
    return {row["name"]: float(row["value"]) for row in read_csv(folder / "figures.csv")}


def plot_compression(folder, png):
    """Compression of both ranges at tt, transistors and model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_csv(folder / "sweep.csv")
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for tag in RANGES:
        for source, style in (("transistors", "o-"), ("model", "--")):
            points = [(float(r["p_dbm"]), float(r["gain_db"])) for r in rows
                      if r["range"] == tag and r["from"] == source]
            if not points:
                raise ModelBenchError(f"{folder / 'sweep.csv'}: no {source} rows of range {tag}")
            levels, gains = zip(*points)
            axes.plot(levels, gains, style, markersize=3,
                      label=f"{RANGE_NAMES[tag]} range, {source}")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("RFOUT over source EMF (dB)")
    axes.set_title("Compression at 7.875 GHz, tt, extracted core and model", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": "Generated by make sweeps (lnameas/sweeps.py)"})
    plt.close(figure)


REPORT = """# Compression and two-tone sweeps

Generated by `make sweeps` (lnameas/sweeps.py) from the runs named below. Do not edit by hand.
Input levels are available power from the 50 ohm source at 7.875 GHz. The transistor sweep is
the extracted core with the coil models; the model sweeps use the behavioural model, fitted at
the same corner by the model bench's own runs of that extracted core.

## Transistor compression at tt

Run: `{transistor_command}`. Levels from {t_first:g} to {t_last:g} dBm in {t_step:g} dB steps,
both ranges, transistors and model side by side (plot: doc/plots/compression_tt.png).

| Range | P1dB, transistors, sweep (dBm) | P1dB, transistors, bisection (dBm) | P1dB, model, sweep (dBm) |
|---|---|---|---|
{transistor_rows}

## Model sweeps at each corner

Runs: `{model_command}` with CORNER each of {corners}. Compression from {m_first:g} to
{m_last:g} dBm in {m_step:g} dB steps; two tones at {f1:g} and {f2:g} GHz, IIP3 taken at
{iip3_level:g} dBm a tone from the third-order product at {p1:g} and {p2:g} GHz.

| Corner | Range | P1dB, model (dBm) | P1dB, transistors, bisection (dBm) | IIP3, model (dBm) |
|---|---|---|---|---|
{model_rows}

The model's IIP3 is that of its tanh, 9 dB above its own P1dB, because only the knee is fitted to
the transistors. No two-tone run of the transistors was made, so for the transistors it is an
estimate. Beyond P1dB the transistors compress faster than the tanh (plot).

## Two-tone levels

| Corner | Range | Level a tone (dBm) | IIP3 (dBm) |
|---|---|---|---|
{tone_rows}
"""


def report(kept, out, png):
    transistors = kept["sweep_transistors"]["tt"]
    figures = read_figures(transistors)
    transistor_rows = "\n".join(
        f"| {RANGE_NAMES[tag]} | {figures[f'p1db_{tag}_transistors_sweep_dbm']:.2f} | "
        f"{figures[f'p1db_{tag}_transistors_bisection_dbm']:.2f} | "
        f"{figures[f'p1db_{tag}_model_sweep_dbm']:.2f} |" for tag in RANGES)
    model_rows, tone_rows = [], []
    for corner, folder in kept["sweep_model"].items():
        figures = read_figures(folder)
        for tag in RANGES:
            model_rows.append(
                f"| {corner} | {RANGE_NAMES[tag]} | {figures[f'p1db_{tag}_model_dbm']:.2f} | "
                f"{figures[f'p1db_{tag}_transistors_dbm']:.2f} | "
                f"{figures[f'iip3_{tag}_model_dbm']:.2f} |")
        for row in read_csv(folder / "two_tone.csv"):
            tone_rows.append(f"| {corner} | {RANGE_NAMES[row['range']]} | "
                             f"{float(row['p_dbm']):.0f} | {float(row['iip3_dbm']):.2f} |")
    plot_compression(transistors, png)
    out.write_text(REPORT.format(
        transistor_command=" ".join(command("sweep_transistors", "tt")),
        t_first=TRANSISTOR_LEVELS[0], t_last=TRANSISTOR_LEVELS[-1],
        t_step=TRANSISTOR_LEVELS[1] - TRANSISTOR_LEVELS[0],
        transistor_rows=transistor_rows,
        model_command=" ".join(command("sweep_model", "CORNER")),
        corners=", ".join(kept["sweep_model"]),
        m_first=MODEL_LEVELS[0], m_last=MODEL_LEVELS[-1],
        m_step=MODEL_LEVELS[1] - MODEL_LEVELS[0],
        f1=TONES[0] / 1e9, f2=TONES[1] / 1e9, p1=PRODUCTS[0] / 1e9, p2=PRODUCTS[1] / 1e9,
        iip3_level=IIP3_LEVEL, model_rows="\n".join(model_rows),
        tone_rows="\n".join(tone_rows)))


KEEP = Path("build/sweeps")


def run_all(out, png):
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        kept = dict(pool.map(lambda run: run_bench(*run, KEEP), RUNS))
    report(kept, Path(out), Path(png))


def report_only(out, png):
    """The record again from the runs that the last `make sweeps` kept."""
    kept = {bench: {corner: KEEP / f"{bench}_{corner}" for corner in corners}
            for bench, corners in RUNS}
    report(kept, Path(out), Path(png))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_sweeps, "transistors": transistor_sweeps}
    if len(argv) == 1 and argv[0] in benches:
        return model_bench.print_figures(f"sweeps {argv[0]}", lambda: benches[argv[0]](
            *model_bench.signoff_environment(), Path.cwd()))
    if len(argv) == 3 and argv[0] in ("run", "report"):
        try:
            (run_all if argv[0] == "run" else report_only)(*argv[1:])
        except (OSError, KeyError, ValueError, ModelBenchError) as err:
            print(f"sweeps: {err}", file=sys.stderr)
            return 1
        return 0
    print("usage: python -m lnameas.sweeps {model,transistors} | {run,report} OUT.md PLOT.png",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
