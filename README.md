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
emitter a negative resistance. The gain stage and the tank coil return to VTANK, which 15 ohm and
24 pF of bypass filter from VDD, so supply ripple does not pass through the follower to RFOUT. The
pins that face the chip's pads, RFIN and VDD, are protected by the kit's 2 kV diodes and an
RC-triggered hv NMOS clamp in the ESD cell.

```
  VDD ──┬──────────────────── 15 ohm ── VTANK (24 pF) ──┬──────────────┐
        │                                    L3 ‖ CT ‖ RDQ             │
  [ptat_ref]──IREF──►[bias_mirror]                 │ C1                │
        │              │ VB1  │ VBT                ├──►[buffer]────────┴──► RFOUT ──► sampler (100 ohm + 200 fF)
     [esd] clamp       │      └────────────────────┼──►  tail
        │             L2 (secondary, inverted, k = 0.7)
        │              │ B1 ── 100 ohm ── 30 fF ── GND
        │              │            [gain_stage]: Q1 (8 units) with the mirror's 4 reference units,
  RFIN ─┴─ [esd] diodes ── Q1 emitter   input MIM, C1 ─ MIM ─ hv NMOS ─ rppd ─ GND (gate: RANGE ─► inverter)
           └── L1 (primary) ── GND
```

L1 (1.5 nH), L2 (2.3 nH) and L3 (2.0 nH) are lumped coil models with Q = 10 at 7.875 GHz and a DC
resistance of 1.0, 1.5 and 1.3 ohm (`circuit/coils.spice`). The integrator draws them and must rate
L1 for the 1.2 A of a 2 kV zap into RFIN. The ESD cell (`circuit/esd.spice`, drawn by
`layout/esd.py` in 166 x 144 um) sits at the core's RFIN and VDD pins. Everything else is the
active core, `circuit/lna_core.spice`, drawn by `layout/lna_core.py` in 360 x 446 um:

![Layout of lna_core](doc/lna_core_layout.png)

The picture is written by `make gds` (`layout/lna_core.py`) together with `build/gds/lna_core.gds`.
The four blocks sit in their own regions: the gain stage at the lower left with Q1's eight units
and the mirror's four reference units in one common-centroid array, the buffer to its right, the
bias mirror above them and the PTAT reference at the top, its 2 : 16 HBT units in a common-centroid
array with dummies. The supply bypass (4 pF, and 20 pF behind 5 ohm) is the column on the right.
The pins are labelled on TopMetal2 at the core's edge: RFIN, B1 and VB1 on the west, GND, RANGE and
C1 on the south, RFOUT on the east and VDD on the north.

## Results

Figures of the extracted core (Magic's capacitance extraction of the drawn layout, the ESD cell's
own netlist with Magic's wiring, and the coil models around them) from `signoff run
signoff/lna.toml` in `.ci/run` on a clean clone of commit 6b2422f, which ended SIGNOFF PASS with
49 of 49 items and 5 of 5 faults (1412 s for the whole of CI). The supply is fed through 1 nH and
0.2 ohm and RFOUT is loaded by the sampler's 100 ohm rppd and 200 fF cap_cmim. Corners: tt (1.5 V,
27 C), slow_cold (ss, 1.35 V, -40 C, wcs passives and HBT), fast_hot (ff, 1.65 V, 105 C, bcs).
Mismatch rows hold 10 fixed-seed samples. "Worst" is the worst value over the corners (and
samples) that the row names; the P1dB rows come from the behavioural model, every other row from
the transistors. The ESD rows zap the unpowered IP from 100 pF and 1.5 kohm at +-2 kV; both pins
reach 2 kV at every corner. The table is the run's own `spec/table.md`. `signoff run
signoff/lna_core.toml` and `signoff run signoff/esd.toml` ended SIGNOFF PASS in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range voltage gain V(RFOUT)/V(RFIN) at 7.875 GHz | at least 12 | 16.649 | dB | slow_cold | 16.649 | 19.828 | met |
| high-range voltage gain, least value from 7.375 to 8.375 GHz | at least 10 | 13.5 | dB | slow_cold | 13.5 | 17.257 | met |
| gain step between the ranges at 7.875 GHz | at least 8, at most 12 | 11.086 | dB | fast_hot | 9.914 | 11.086 | met |
| gain step between the ranges at 7.875 GHz, fixed-seed mismatch samples | at least 8, at most 12 | 11 | dB | tt sample 4 | 10.718 | 11 | met |
| input reflection, greatest value from 7.375 to 8.375 GHz, high range | at most -8 | -12.014 | dB | fast_hot | -13.879 | -12.014 | met |
| input reflection, greatest value from 7.375 to 8.375 GHz, low range | at most -8 | -16.665 | dB | fast_hot | -17.831 | -16.665 | met |
| noise figure at 7.875 GHz, high range, coil losses included | at most 5 | 3.9421 | dB | fast_hot | 3.3871 | 3.9421 | met |
| least mu factor from 0.5 to 20 GHz, high range, 50 ohm ports | at least 1.1 | 1.999 |  | fast_hot | 1.999 | 2.3619 | met |
| least mu factor from 0.5 to 20 GHz, low range, 50 ohm ports | at least 1.1 | 2.3348 |  | fast_hot | 2.3348 | 2.4212 | met |
| input 1 dB compression point at 7.875 GHz, high range, behavioural model | at least -35 | -26.106 | dBm | slow_cold | -26.106 | -22.453 | met |
| input 1 dB compression point at 7.875 GHz, low range, behavioural model | at least -35 | -16.538 | dBm | slow_cold | -16.538 | -11.469 | met |
| model against transistors, gain at 7.875 GHz, larger error of the two ranges | at most 1 | 0.036847 | dB | slow_cold | 0.020594 | 0.036847 | met |
| VDD current at 1.5 V and 27 C, taken at the end of the start-up transient | at most 4 | 1.8943 | mA | tt | 1.8943 | 1.8943 | met |
| input device current after a 100 us supply ramp from 0 V, neither stuck nor run away | at least 100, at most 500 | 165.43 | uA | slow_cold | 165.43 | 333.32 | met |
| phase margin of the beta-helper loop that drives the input device's base | at least 45 | 75.66 | deg | fast_hot | 75.66 | 82.264 | met |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 18.597 | dB | tt | 18.597 | 18.597 | met |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 16.508 | dB | slow_cold | 16.508 | 19.846 | met |
| high-range gain at 5.8 GHz below the least in-band gain | at least 10 | 7.0723 | dB | slow_cold | 7.0723 | 9.636 | missed (stretch) |
| noise figure at 7.875 GHz, high range, typical corner | at most 4 | 3.6503 | dB | tt | 3.6503 | 3.6503 | met (stretch) |
| VB1 shift under a -25 dBm tone in the high range, the helper holding Q1's base | at least -10, at most 10 | -0.36348 | mV | fast_hot | -0.36348 | -0.36348 | met |
| VB1 shift under a -15 dBm tone in the low range | at least -10, at most 10 | -0.44173 | mV | fast_hot | -0.44173 | -0.44173 | met |
| Q1 mean current under a -15 dBm tone in the low range, no runaway | at least 100, at most 1500 | 978.77 | uA | fast_hot | 978.77 | 978.77 | met |
| RFOUT settled within 2 mV after RANGE falls with the shunt node charged to 0.9 VDD | at most 20 | 6.605 | ns | slow_cold | 3.383 | 6.605 | met |
| RFOUT settled within 2 mV after RANGE rises again | at most 20 | 0.161 | ns | tt | 0.159 | 0.161 | met |
| high-range gain at 7.875 GHz run again after the low range, less the first run, same mismatch sample | at least -0.001, at most 0.001 | 0 | dB | tt sample 1 | 0 | 0 | met |
| least mu factor from 0.5 to 100 GHz, high range, 50 ohm ports | at least 1.1 | 1.1303 |  | slow_cold | 1.1303 | 1.1832 | met |
| least mu factor from 0.5 to 100 GHz, low range, 50 ohm ports | at least 1.1 | 1.131 |  | slow_cold | 1.131 | 1.1849 | met |
| least mu factor from 1 MHz to 0.5 GHz, high range, unconditionally stable | at least 1 | 1.1023 |  | fast_hot | 1.1023 | 1.1327 | met |
| least mu factor from 1 MHz to 0.5 GHz, low range, unconditionally stable | at least 1 | 1.1023 |  | fast_hot | 1.1023 | 1.1327 | met |
| greatest \|S11\| from 15 to 45 GHz, high range: margin from negative input resistance | at most 0.9 | 0.83204 |  | slow_cold | 0.81402 | 0.83204 | met |
| greatest \|S11\| from 15 to 45 GHz, low range: margin from negative input resistance | at most 0.9 | 0.83134 |  | slow_cold | 0.81316 | 0.83134 | met |
| greatest \|S11\| from 15 to 45 GHz, low range, fixed-seed mismatch samples | at most 0.9 | 0.83881 |  | slow_cold sample 2 | 0.80292 | 0.83881 | met |
| ringing at RFOUT after a 20 ps kick into RFIN, 0.5 nH and 150 fF of pad, decay within 10 ns | at least 20 | 127.6 | dB | fast_hot | 127.6 | 134.41 | met |
| ringing at RFOUT after a 20 ps kick into RFIN, 1 nH and 150 fF of pad, decay within 10 ns | at least 20 | 127.33 | dB | fast_hot | 127.33 | 135.35 | met |
| ringing at RFOUT after a 20 ps kick into RFIN, 2 nH and 150 fF of pad, decay within 10 ns | at least 20 | 128.56 | dB | fast_hot | 128.56 | 138.66 | met |
| input reflection, greatest value from 7.375 to 8.375 GHz, high range, fixed-seed mismatch samples | at most -8 | -10.38 | dB | fast_hot sample 4 | -16.106 | -10.38 | met |
| high-range voltage gain at 7.875 GHz, fixed-seed mismatch samples | at least 12 | 15.605 | dB | slow_cold sample 2 | 15.605 | 21.103 | met |
| model's input P1dB against the transistors' own at 7.875 GHz, larger error of the two ranges | at most 0.5 | 0.17997 | dB | slow_cold | 0.017257 | 0.17997 | met |
| Q1's peak reverse base-emitter voltage, 2 kV zaps of both signs into RFIN against GND and against VDD (vbe_max) | at most 1.6 | 1.4783 | V | slow_cold | 1.4331 | 1.4783 | met |
| Q1's peak collector-base voltage, 2 kV zaps into RFIN (vbc_max) | at most 5.1 | 0.91795 | V | slow_cold | 0.80878 | 0.91795 | met |
| greatest gate-to-source or gate-to-drain voltage of any hv MOS, 2 kV zaps into RFIN (VGS_MAX, VGD_MAX) | at most 3 | 2.299 | V | slow_cold | 2.2242 | 2.299 | met |
| peak VDD against GND, 2 kV zaps into RFIN (VDS_MAX) | at most 3 | 2.299 | V | slow_cold | 2.2242 | 2.299 | met |
| peak reverse voltage of the diode from GND to RFIN, RFIN against GND, 2 kV zaps into RFIN (bv of diodevss_2kv) | at most 11.28 | 1.2283 | V | slow_cold | 1.2282 | 1.2283 | met |
| peak reverse voltage of the diode from RFIN to VDD, VDD against RFIN, 2 kV zaps into RFIN (bv of diodevdd_2kv) | at most 11.81 | 3.4115 | V | slow_cold | 3.2933 | 3.4115 | met |
| peak VDD against GND, 2 kV zaps of both signs into VDD against GND (VDS_MAX); zaps into RFIN at 300 V in this run | at most 3 | 2.3444 | V | slow_cold vzap_rfin=300 | 2.2884 | 2.3444 | met |
| greatest gate-to-source or gate-to-drain voltage of any hv MOS, 2 kV zaps into VDD (VGS_MAX, VGD_MAX); zaps into RFIN at 300 V in this run | at most 3 | 2.3444 | V | slow_cold vzap_rfin=300 | 2.2884 | 2.3444 | met |
| Q1's peak collector-base voltage, 2 kV zaps into VDD (vbc_max); zaps into RFIN at 300 V in this run | at most 5.1 | 1.7332 | V | slow_cold vzap_rfin=300 | 1.4644 | 1.7332 | met |
| largest V(RFOUT) over the ripple ahead of the 1 nH and 0.2 ohm supply lead, 10 MHz to 2 GHz, high range | at most 0 | -0.39952 | dB | fast_hot | -0.74697 | -0.39952 | met |
| high-range gain of a -50 dBm tone 10 ns after a 2 ns burst at -10 dBm, both at 7.875 GHz, less its gain before the burst | at least -1, at most 1 | 0.091593 | dB | tt | 0.064624 | 0.091593 | met |
| peak supply current through a 1 us dip of VDD to 0.9 V with 100 ns edges and its return | at most 4 | 3.4358 | mA | fast_hot | 1.8783 | 3.4358 | met |
| Q1's current 1 us after the dip's return against its value before the dip | at least -5, at most 5 | 1.0094e-07 | % | fast_hot | -9.5474e-08 | 1.0094e-07 | met |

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
make touchstone # build/touchstone/lna_CORNER_RANGE.s2p, linear 0.1 to 40 GHz, both ranges, three corners (outside CI)
make cards      # model/lna_CORNER.spice, the model's card of each corner from the model bench (outside CI)
```

Both of the first two commands set up what they need on a fresh machine (a Python venv in `.venv`
with numpy, scikit-rf, matplotlib and pytest from `requirements.txt`). They need ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF (`openvaf`), which compiles the behavioural model,
KLayout's Python module in `$PYTHON_EXE` (by default `/opt/eda/bin/python3`), which places the
kit's PCells, and the sign-off command `signoff`, which checks the drawn core's DRC, LVS and
extraction and judges every row of the specification at every corner. Only a run whose last line
reads SIGNOFF PASS is signed off. `signoff/pending` holds the stretch row rejection_5g8, which is
missed and gates nothing, the datasheet and views not yet regenerated after the latest circuit
changes, and the filter and pseudo-differential versions, which are not built. `.ci/run` runs `make test`, prints that list and the time it took.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: ptat_ref, bias_mirror, gain_stage, buffer, lna_core, coils, lna |
| `layout/` | `lna_core.py`, the klayout.db script that draws the core from the kit's PCells |
| `benches/` | ngspice decks: ac, noise, sp, tran, startup, large, kick, ref and the datasheet's noise_parts, with the sampler load and the supply lead |
| `model/` | `lna.va`, the behavioural model in Verilog-A for OpenVAF |
| `lnameas/` | measurements read from ngspice's raw files (S-parameters through scikit-rf), the loop and model benches, the sweeps, the crossings report and the datasheet's tables and plots |
| `signoff/` | the locked limits, the configurations `lna.toml` (whole circuit), `lna_core.toml` (drawn core) and `esd.toml` (drawn ESD cell, its own limits), `crossings/`, `sweeps/` and `datasheet/` (runs outside CI) and the pending list |
| `tests/` | pytest tests of the measurements, their input decks in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its tables and plots, design notes, the design review table, the crossings, the sweeps, the typical results and the layout picture |
