# Two-range UWB LNA on IHP SG13G2

A low-noise amplifier for the receive path of an impulse-radar presence and vital-sign sensor. It
takes 50 ohm single-ended from the antenna and gives at least 12 dB of voltage gain, V(RFOUT)/V(RFIN),
across 7.375 to 8.375 GHz into the sampler. RANGE = 1 selects the high-gain range, RANGE = 0 a range
about 10 dB lower for close targets. It runs from 1.35 to 1.65 V and -40 to 105 C with nothing
trimmed.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, operating conditions, every row at
the three corners, crossings, stability, noise contributions, the main curves and the views for a
system simulation (behavioural model and Touchstone files).

![High- and low-range gain of the extracted core at tt, slow_cold and fast_hot](doc/plots/gain.png)

The input is a common-base npn13G2 whose base is driven by the inverted secondary of a transformer in
its emitter, so the input conductance is gm(1 + k n) and about 10 mS of gm gives the match. The input
device runs from a PTAT current, so gm = IC/VT and the match holds over temperature. The collector
drives an LC tank, and an emitter follower drives the sampler. In the low range an hv NMOS switch
connects a MIM-coupled rppd across the tank. A 100 ohm rppd and 30 fF MIM from Q1's base to GND keep
the input stable above the band, where the secondary's leakage inductance would otherwise give the
emitter a negative resistance.

```
  VDD ──┬───────────────────────────────┬──────────────┐
        │                         L3 ‖ CT ‖ RDQ        │
  [ptat_ref]──IREF──►[bias_mirror]      │ C1           │
                       │ VB1  │ VBT     ├──►[buffer]───┴──► RFOUT ──► sampler (100 ohm + 200 fF)
                       │      └─────────┼──►  tail
                      L2 (secondary, inverted, k = 0.7)  │
                       │ B1 ── 100 ohm ── 30 fF ── GND   │
                       │            [gain_stage]: Q1 (8 units) with the mirror's 4 reference units,
  RFIN ── E1 ──────── Q1 emitter      input MIM, C1 ─ MIM ─ hv NMOS ─ rppd ─ GND (gate: RANGE ─► inverter)
           └── L1 (primary) ── GND
```

L1 (1.5 nH), L2 (2.3 nH) and L3 (2.0 nH) are lumped coil models with Q = 10 at 7.875 GHz
(`circuit/coils.spice`). Everything else is the active core, `circuit/lna_core.spice`, drawn by
`layout/lna_core.py` in 360 x 446 um:

![Layout of lna_core](doc/lna_core_layout.png)

The picture is written by `make gds` (`layout/lna_core.py`) together with `build/gds/lna_core.gds`.
The four blocks sit in their own regions: the gain stage at the lower left with Q1's eight units
and the mirror's four reference units in one common-centroid array, the buffer to its right, the
bias mirror above them and the PTAT reference at the top, its 2 : 16 HBT units in a common-centroid
array with dummies. The supply bypass (4 pF, and 20 pF behind 5 ohm) is the column on the right.
The pins are labelled on TopMetal2 at the core's edge: RFIN, B1 and VB1 on the west, GND, RANGE and
C1 on the south, RFOUT on the east and VDD on the north.

## Results

Figures of the extracted core (Magic's capacitance extraction of the drawn layout, with the coil
models around it) from `signoff run signoff/lna.toml` on the commit that carries this table, with
the supply fed through 1 nH and 0.2 ohm and RFOUT loaded by the sampler's 100 ohm rppd and 200 fF
cap_cmim. Corners: tt (1.5 V, 27 C), slow_cold (ss, 1.35 V, -40 C, wcs passives and HBT), fast_hot
(ff, 1.65 V, 105 C, bcs). Mismatch rows hold 10 fixed-seed samples at each corner named.

| Row | Limit | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| High-range gain at 7.875 GHz | 12 min | 18.56 | 16.99 | 19.25 | dB |
| High-range gain, least in band | 10 min | 16.46 | 14.01 | 16.48 | dB |
| High-range gain, 10 mismatch samples | 12 min | 17.74 to 19.90 | 16.23 to 18.19 | 18.39 to 20.66 | dB |
| Gain step | 8 to 12 | 10.69 | 10.05 | 10.50 | dB |
| Gain step, 10 mismatch samples at tt | 8 to 12 | 10.57 to 10.84 | | | dB |
| S11 in band, high range | -8 max | -14.2 | -15.3 | -13.1 | dB |
| S11 in band, high range, 10 mismatch samples | -8 max | -11.8 | -12.8 | -11.0 | dB |
| S11 in band, low range | -8 max | -18.9 | -19.2 | -17.7 | dB |
| NF at 7.875 GHz, high range | 5 max (4 stretch at tt) | 3.56 | 3.27 | 3.88 | dB |
| mu, 0.5 to 20 GHz, high / low range | 1.1 min | 2.41 / 2.44 | 2.36 / 2.39 | 2.26 / 2.37 | |
| mu, 0.5 to 100 GHz, high / low range | 1.1 min | 1.155 / 1.156 | 1.131 / 1.132 | 1.184 / 1.186 | |
| mu, 1 MHz to 0.5 GHz, both ranges | 1 min | 1.117 | 1.133 | 1.102 | |
| Greatest \|S11\|, 15 to 45 GHz, high / low range | 0.9 max | 0.78 / 0.78 | 0.81 / 0.81 | 0.74 / 0.74 | |
| Kick ringing decay in 10 ns behind 0.5 / 1 / 2 nH | 20 min | 153 / 149 / 149 | 143 / 143 / 140 | 137 / 160 / 150 | dB |
| Transient gain, -40 dBm tone | 12 min | 18.52 | 16.86 | 19.30 | dB |
| Input device current after a 100 us ramp | 100 to 500 | 213 | 150 | 300 | uA |
| Supply current at 1.5 V, 27 C | 4 max | 1.87 | | | mA |
| Bias helper phase margin | 45 min | 85 | 83 | 82 | deg |
| Rejection at 5.8 GHz (stretch) | 10 min | 9.8 | 8.0 | 9.2 | dB |
| Input P1dB at 7.875 GHz, high range (model) | -35 min | -24.76 | -26.74 | -21.97 | dBm |
| Input P1dB at 7.875 GHz, low range (model) | -35 min | -14.38 | -16.97 | -11.65 | dBm |
| Model against transistors, gain at 7.875 GHz, larger error of the two ranges | 1 max | 0.025 | 0.034 | 0.012 | dB |
| Model P1dB against the transistors' own, larger error of the two ranges (project row) | 0.5 max | 0.063 | 0.164 | 0.035 | dB |

The input device current is read through L1 with the 50 ohm source connected, which takes about 13 %
of the emitter's DC current. The kick decays to ngspice's numerical floor within 10 ns, hence the
large figures. The P1dB rows come from the behavioural model, whose parameters the model bench takes
at each corner from the extracted core: the gain and band of each range, the input noise, and the
transistors' own -1 dB level found by bisection over short transients. The transistor compression
sweep at tt and the model's sweeps at every corner (with IIP3) are in `doc/sweeps.md`. The schematic
alone has none of the drawn core's parasitics (about 57 fF on C1, 25 fF on B1 and 24 fF on RFIN), so
its tank peaks near 9.4 GHz: at tt it reads 12.1 dB of gain, a 6.6 dB step, -20.7 dB of S11 and
4.07 dB of NF (`signoff sim signoff/lna.toml ac --corner tt --schematic`, likewise noise), and it is
not the view that is signed off. The crossings of the ranges are in `doc/crossings.md`.

`make` writes the typical figures of every bench to `doc/results_tt.md`.

## Use

```
make          # draws the core, compiles the model, runs every bench at tt, writes doc/results_tt.md
make test     # measurement tests, then `signoff run` on each configuration in signoff/
make gds      # build/gds/lna_core.gds and doc/lna_core_layout.png
make model    # build/lna.osdi from model/lna.va (OpenVAF)
make crossings  # every bench at the crossings of the ranges, doc/crossings.md (outside CI)
make sweeps     # compression and two-tone sweeps, doc/sweeps.md and its plot (outside CI)
make datasheet  # the datasheet's tables and plots from fresh runs (outside CI)
make touchstone # build/touchstone/lna_CORNER_RANGE.s2p, both ranges, three corners (outside CI)
```

Both of the first two commands set up what they need on a fresh machine (a Python venv in `.venv`
with numpy, scikit-rf, matplotlib and pytest from `requirements.txt`). They need ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF (`openvaf`), which compiles the behavioural model,
KLayout's Python module in `$PYTHON_EXE` (by default `/opt/eda/bin/python3`), which places the
kit's PCells, and the sign-off command `signoff`, which checks the drawn core's DRC, LVS and
extraction and judges every row of the specification at every corner. Only a run whose last line
reads SIGNOFF PASS is signed off. Today both `signoff run signoff/lna_core.toml` and `signoff run
signoff/lna.toml` end SIGNOFF PASS. `signoff/pending` holds only the stretch row rejection_5g8, which
is missed and gates nothing. `.ci/run` runs `make test`, prints that list and the time it took.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: ptat_ref, bias_mirror, gain_stage, buffer, lna_core, coils, lna |
| `layout/` | `lna_core.py`, the klayout.db script that draws the core from the kit's PCells |
| `benches/` | ngspice decks: ac, noise, sp, tran, startup, large, kick, ref and the datasheet's noise_parts, with the sampler load and the supply lead |
| `model/` | `lna.va`, the behavioural model in Verilog-A for OpenVAF |
| `lnameas/` | measurements read from ngspice's raw files (S-parameters through scikit-rf), the loop and model benches, the sweeps, the crossings report and the datasheet's tables and plots |
| `signoff/` | the locked limits, the configurations `lna.toml` (whole circuit) and `lna_core.toml` (drawn core), `crossings/`, `sweeps/` and `datasheet/` (runs outside CI) and the pending list |
| `tests/` | pytest tests of the measurements, their input decks in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its tables and plots, design notes, the design review table, the crossings, the sweeps, the typical results and the layout picture |
