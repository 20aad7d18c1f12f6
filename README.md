# Two-range UWB LNA on IHP SG13G2

A low-noise amplifier for the receive path of an impulse-radar presence and vital-sign sensor. It
takes 50 ohm single-ended from the antenna and gives at least 12 dB of voltage gain, V(RFOUT)/V(RFIN),
across 7.375 to 8.375 GHz into the sampler. RANGE = 1 selects the high-gain range, RANGE = 0 a range
about 10 dB lower at 7.875 GHz for close targets. It runs from 1.35 to 1.65 V and -40 to 105 C with
nothing trimmed.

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
emitter a negative resistance. The gain stage and the tank coil return to VTANK, which 330 ohm and
2 pF filter from VDD, so supply ripple does not pass through the follower to RFOUT, and Q1 cannot
draw more than about 15 mA from the clamped supply during an ESD zap. The bias helper's diode load
keeps its output PMOS's gate with VDD, so a supply that returns within 10 ns does not surge Q1. The
pins that face the chip's pads, RFIN and VDD, are protected by the kit's 2 kV diodes and an
RC-triggered hv NMOS clamp in the ESD cell.

```
  VDD ──┬─────────────────── 330 ohm ── VTANK (2 pF) ───┬──────────────┐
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
Each block is drawn by its own file in `layout/` into a cell of its own, and `layout/lna_core.py`
places and wires them: the gain stage at the lower left with Q1's eight units
and the mirror's four reference units in one common-centroid array, the buffer to its right, the
bias mirror above them and the PTAT reference at the top, its 2 : 16 HBT units in a common-centroid
array with dummies. The tank supply's 330 ohm and 2 pF sit in the column on the right.
The pins are labelled on TopMetal2 at the core's edge: RFIN, B1 and VB1 on the west, GND, RANGE and
C1 on the south, RFOUT and VTANK on the east and VDD on the north.

## The front-filtered view, lna_hpf

Where a 5 GHz WLAN radio shares the device, `lna_hpf` (`circuit/lna_hpf.spice`, the same five pins)
puts two traps between the antenna pad and lna: a series trap (0.35 nH with 2.15 pF, open near 5.8
GHz) and a shunt trap at the pad (8 nH with 97 fF to GND, a short near 5.7 GHz). In band the two
form an L match. The MIMs are the drawn leaf cell `hpf` (`layout/hpf.py`, 56 x 39 um), the coils are
lumped models in `circuit/coils.spice` with Q = 10. It has its own configuration,
`signoff/lna_hpf.toml`, with its own limits (not locked): the specification's rows at their limits,
the filter's rows from the source's EMF and a blocker row at -12 dBm. The results table below gives
its worst figures beside lna's. With coils of Q = 10 and the MIMs' 10 % spread over the corners, no
filter found holds the rejection rows and the NF together (design notes, "The front filter of
lna_hpf"): the rejection at 5.8 GHz misses 20 dB at tt and slow_cold, the rejection from 5.15 to 5.5
GHz misses at tt and fast_hot, and at 105 C the NF misses 5 dB with wcs passives at every crossing
run, slow transistors at either supply among them, and on typical transistors and passives at 1.35 V
by a few thousandths of a dB (`make crossings` and the datasheet's lna_hpf section). These rows are
in `signoff/pending`. The filter's cell has its own configuration `signoff/hpf.toml` (DRC, LVS and
its rejection between 50 ohm terminations).

## Results

Figures of the extracted core (Magic's capacitance extraction of the drawn layout, the ESD cell's
own netlist with Magic's wiring, and the coil models around them) from `signoff run
signoff/lna.toml` on the final tree of this change. `make test` checks the table against every
CI run's own table (`make views`), so a table that no longer matches the circuit fails CI. The
supply is fed through 1 nH and 0.2 ohm and RFOUT is loaded by the sampler's 100 ohm rppd and
200 fF cap_cmim. Corners: tt (1.5 V, 27 C), slow_cold (ss, 1.35 V, -40 C, wcs passives and HBT),
fast_hot (ff, 1.65 V, 105 C, bcs). Mismatch rows hold 10 fixed-seed samples. "Worst" is the worst
value over the corners (and samples, pin pairs or interruptions) that the row names; the P1dB rows
come from the behavioural model, every other row from the transistors. The ESD rows zap the
unpowered IP from 100 pF and 1.5 kohm at +-2 kV, one pin pair a run (pair 1: RFIN against GND, 2:
RFIN against VDD, 3: VDD against GND). The brown-out rows run eight interruptions a corner. The
table is the run's own `spec/table.md`, with the worst figure and status of the same row in
`signoff run signoff/lna_hpf.toml` beside it (same row, limit and unit), and lna_hpf's other rows
below with lna's cells empty.

<!-- Generated by `make readme-table` (python -m lnameas.views write-readme) from build/signoff/lna/spec/table.md and build/signoff/lna_hpf/spec/table.md. Do not edit by hand. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | lna_hpf | lna_hpf status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| high-range voltage gain V(RFOUT)/V(RFIN) at 7.875 GHz | at least 12 | 16.329 | dB | slow_cold | 16.329 | 18.494 | met | 14.668 | met |
| high-range voltage gain, least value from 7.375 to 8.375 GHz | at least 10 | 13.531 | dB | slow_cold | 13.531 | 15.82 | met | 11.968 | met |
| gain step between the ranges at 7.875 GHz | at least 8, at most 12 | 9.665 | dB | slow_cold | 9.665 | 10.276 | met | 8.948 | met |
| gain step between the ranges at 7.875 GHz, fixed-seed mismatch samples | at least 8, at most 12 | 10.416 | dB | tt sample 2 | 10.17 | 10.416 | met |  |  |
| input reflection, greatest value from 7.375 to 8.375 GHz, high range | at most -8 | -11.743 | dB | fast_hot | -13.795 | -11.743 | met | -11.159 | met |
| input reflection, greatest value from 7.375 to 8.375 GHz, low range | at most -8 | -16.455 | dB | fast_hot | -17.833 | -16.455 | met | -14.096 | met |
| noise figure at 7.875 GHz, high range, coil losses included | at most 5 | 4.1299 | dB | fast_hot | 3.4551 | 4.1299 | met |  |  |
| least mu factor from 0.5 to 20 GHz, high range, 50 ohm ports | at least 1.1 | 2.2955 |  | fast_hot | 2.2955 | 2.3986 | met | 2.2976 | met |
| least mu factor from 0.5 to 20 GHz, low range, 50 ohm ports | at least 1.1 | 2.285 |  | fast_hot | 2.285 | 2.4185 | met | 2.2867 | met |
| input 1 dB compression point at 7.875 GHz, high range, behavioural model | at least -35 | -25.626 | dBm | slow_cold | -25.626 | -21.041 | met |  |  |
| input 1 dB compression point at 7.875 GHz, low range, behavioural model | at least -35 | -16.412 | dBm | slow_cold | -16.412 | -11.125 | met |  |  |
| model against transistors, gain at 7.875 GHz, larger error of the two ranges | at most 1 | 0.02885 | dB | slow_cold | 0.012993 | 0.02885 | met |  |  |
| VDD current at 1.5 V and 27 C, taken at the end of the start-up transient | at most 4 | 1.886 | mA | tt | 1.886 | 1.886 | met | 1.886 | met |
| input device current after a 100 us supply ramp from 0 V, neither stuck nor run away | at least 100, at most 500 | 165.43 | uA | slow_cold | 165.43 | 332.41 | met |  |  |
| phase margin of the beta-helper loop that drives the input device's base | at least 45 | 73.412 | deg | fast_hot | 73.412 | 78.859 | met |  |  |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 17.878 | dB | tt | 17.878 | 17.878 | met |  |  |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 16.232 | dB | slow_cold | 16.232 | 18.57 | met |  |  |
| high-range gain at 5.8 GHz below the least in-band gain | at least 10 | 8.612 | dB | slow_cold | 8.612 | 10.496 | missed (stretch) |  |  |
| noise figure at 7.875 GHz, high range, typical corner | at most 4 | 3.7687 | dB | tt | 3.7687 | 3.7687 | met (stretch) | 4.2651 | missed (stretch) |
| VB1 shift under a -25 dBm tone in the high range, the helper holding Q1's base | at least -10, at most 10 | -0.52338 | mV | fast_hot high=1 | -0.52338 | -0.52338 | met |  |  |
| VB1 shift under a -15 dBm tone in the low range | at least -10, at most 10 | -0.73965 | mV | fast_hot high=0 | -0.73965 | -0.73965 | met |  |  |
| Q1 mean current under a -15 dBm tone in the low range, no runaway | at least 100, at most 1500 | 965.98 | uA | fast_hot high=0 | 965.98 | 965.98 | met |  |  |
| RFOUT settled within 2 mV after RANGE falls with the shunt node charged to 0.9 VDD | at most 20 | 15.571 | ns | slow_cold | 10.151 | 15.571 | met |  |  |
| RFOUT settled within 2 mV after RANGE rises again | at most 20 | 4.023 | ns | slow_cold | 3.525 | 4.023 | met |  |  |
| high-range gain at 7.875 GHz run again after the low range, less the first run, same mismatch sample | at least -0.001, at most 0.001 | 8.3133e-10 | dB | tt sample 5 | -3.6438e-10 | 8.3133e-10 | met |  |  |
| least mu factor from 0.5 to 100 GHz, high range, 50 ohm ports | at least 1.1 | 1.129 |  | slow_cold | 1.129 | 1.1809 | met | 1.129 | met |
| least mu factor from 0.5 to 100 GHz, low range, 50 ohm ports | at least 1.1 | 1.1297 |  | slow_cold | 1.1297 | 1.1825 | met | 1.1297 | met |
| least mu factor from 1 MHz to 0.5 GHz, high range, unconditionally stable | at least 1 | 1.1047 |  | fast_hot | 1.1047 | 1.1347 | met | 1.1047 | met |
| least mu factor from 1 MHz to 0.5 GHz, low range, unconditionally stable | at least 1 | 1.1047 |  | fast_hot | 1.1047 | 1.1347 | met | 1.1047 | met |
| greatest \|S11\| from 15 to 45 GHz, high range: margin from negative input resistance | at most 0.9 | 0.83246 |  | slow_cold | 0.81487 | 0.83246 | met | 0.87462 | met |
| greatest \|S11\| from 15 to 45 GHz, low range: margin from negative input resistance | at most 0.9 | 0.83176 |  | slow_cold | 0.81401 | 0.83176 | met | 0.8741 | met |
| greatest \|S11\| from 15 to 45 GHz, low range, fixed-seed mismatch samples | at most 0.9 | 0.8355 |  | slow_cold sample 8 | 0.80018 | 0.8355 | met |  |  |
| ringing at RFOUT after a 20 ps kick into RFIN, 0.5 nH and 150 fF of pad, decay within 10 ns | at least 20 | 108.95 | dB | slow_cold | 108.95 | 111.85 | met | 107.83 | met |
| ringing at RFOUT after a 20 ps kick into RFIN, 1 nH and 150 fF of pad, decay within 10 ns | at least 20 | 109.75 | dB | tt | 109.75 | 109.85 | met | 108.93 | met |
| ringing at RFOUT after a 20 ps kick into RFIN, 2 nH and 150 fF of pad, decay within 10 ns | at least 20 | 109.36 | dB | tt | 109.36 | 110.87 | met | 109.7 | met |
| input reflection, greatest value from 7.375 to 8.375 GHz, high range, fixed-seed mismatch samples | at most -8 | -9.5221 | dB | fast_hot sample 2 | -14.719 | -9.5221 | met |  |  |
| high-range voltage gain at 7.875 GHz, fixed-seed mismatch samples | at least 12 | 15.763 | dB | slow_cold sample 8 | 15.763 | 20.219 | met |  |  |
| model's input P1dB against the transistors' own at 7.875 GHz, larger error of the two ranges | at most 0.5 | 0.14752 | dB | slow_cold | 0.045403 | 0.14752 | met |  |  |
| Q1's peak reverse base-emitter voltage, 2 kV zaps of both signs into RFIN against GND and against VDD (vbe_max) | at most 1.6 | 1.4791 | V | slow_cold pair=1 | 1.3021 | 1.4791 | met |  |  |
| Q1's peak collector-base voltage, 2 kV zaps of both signs into RFIN against GND and against VDD (vbc_max) | at most 5.1 | 2.1551 | V | slow_cold pair=2 | 0.91152 | 2.1551 | met |  |  |
| greatest gate-to-source or gate-to-drain voltage of any hv MOS, 2 kV zaps of both signs into RFIN against GND and against VDD (VGS_MAX, VGD_MAX) | at most 3 | 2.4093 | V | slow_cold pair=2 | 0.87295 | 2.4093 | met |  |  |
| peak VDD against GND, 2 kV zaps of both signs into RFIN against GND and against VDD (VDS_MAX) | at most 3 | 2.4093 | V | slow_cold pair=2 | 0.55117 | 2.4093 | met |  |  |
| peak reverse voltage of the diode from GND to RFIN, RFIN against GND, 2 kV zaps of both signs into RFIN against GND and against VDD (bv of diodevss_2kv) | at most 11.28 | 1.2283 | V | slow_cold pair=1 | 1.1114 | 1.2283 | met |  |  |
| peak reverse voltage of the diode from RFIN to VDD, VDD against RFIN, 2 kV zaps of both signs into RFIN against GND and against VDD (bv of diodevdd_2kv) | at most 11.81 | 3.572 | V | slow_cold pair=2 | 0.60878 | 3.572 | met |  |  |
| peak VDD against GND, 2 kV zaps of both signs into VDD against GND (VDS_MAX) | at most 3 | 2.4123 | V | slow_cold pair=3 | 2.334 | 2.4123 | met |  |  |
| greatest gate-to-source or gate-to-drain voltage of any hv MOS, 2 kV zaps of both signs into VDD against GND (VGS_MAX, VGD_MAX) | at most 3 | 2.4123 | V | slow_cold pair=3 | 2.334 | 2.4123 | met |  |  |
| Q1's peak collector-base voltage, 2 kV zaps of both signs into VDD against GND (vbc_max) | at most 5.1 | 2.3507 | V | slow_cold pair=3 | 2.2839 | 2.3507 | met |  |  |
| Q1's peak collector current (L3's current) in 2 kV zaps of both signs into RFIN against GND, RFIN against VDD and VDD against GND, at most its peak-fT current for eight units | at most 22 | 11.787 | mA | tt pair=2 | 0.7191 | 11.787 | met |  |  |
| largest V(RFOUT) over the ripple ahead of the 1 nH and 0.2 ohm supply lead, 10 MHz to 2 GHz, high range | at most 0 | -0.44406 | dB | fast_hot | -0.55402 | -0.44406 | met |  |  |
| high-range gain of a -50 dBm tone 10 ns after a 2 ns burst at -10 dBm, both at 7.875 GHz, less its gain before the burst | at least -1, at most 1 | 0.12158 | dB | slow_cold | 0.013056 | 0.12158 | met |  |  |
| peak supply current through supply interruptions to 0 and 0.9 V with 10 and 100 ns edges, 100 ns and 1 us long, and their return | at most 4 | 3.878 | mA | fast_hot depth=0.9 edge=1e-08 length=1e-06 | 1.4674 | 3.878 | met |  |  |
| Q1's current 1 us after the return of each supply interruption against its value before it | at least -5, at most 5 | 6.8101e-06 | % | fast_hot depth=0 edge=1e-07 length=1e-06 | -5.2702e-07 | 6.8101e-06 | met |  |  |
| change of the -50 dBm wanted output at 7.875 GHz under a -20 dBm blocker at 5.8 GHz, high range | at least -1, at most 1 | 0.78778 | dB | tt blocker_dbm=-20 | 0.29619 | 0.78778 | met |  |  |
| noise figure at 7.875 GHz, high range, the filter's and the coils' losses included | at most 5 |  | dB |  |  |  |  | 4.8717 | met |
| noise figure at 7.875 GHz, high range, at the ss, 105 C, 1.35 V crossing with wcs passives | at most 5 |  | dB |  |  |  |  | 5.3077 | missed |
| input 1 dB compression point at 7.875 GHz, high range, transistors | at least -35 |  | dBm |  |  |  |  | -25.377 | met |
| input 1 dB compression point at 7.875 GHz, low range, transistors | at least -35 |  | dBm |  |  |  |  | -16.068 | met |
| high-range gain from the EMF at 5.8 GHz below its value at 7.875 GHz | at least 20 |  | dB |  |  |  |  | 14.841 | missed |
| high-range gain from the EMF, greatest value from 5.15 to 5.5 GHz, below its value at 7.875 GHz | at least 20 |  | dB |  |  |  |  | 17.251 | missed |
| high-range gain from the EMF, greatest value from 2.4 to 2.5 GHz, below its value at 7.875 GHz | at least 30 |  | dB |  |  |  |  | 31.479 | met |
| change of the -50 dBm wanted output at 7.875 GHz under a -12 dBm blocker at 5.8 GHz, high range | at least -1, at most 1 |  | dB |  |  |  |  | 0.69342 | met |

`make` writes the typical figures of every bench to `doc/results_tt.md`.

## Use

```
make          # draws the core, compiles the model, runs every bench at tt, writes doc/results_tt.md
make test     # measurement tests, `signoff run` on each configuration in signoff/, then make views
make gds      # build/gds/lna_core.gds, esd.gds and hpf.gds with their pictures in doc/
make model    # build/lna.osdi from model/lna.va (OpenVAF)
make crossings  # every bench at the crossings of the ranges, doc/crossings.md (outside CI)
make sweeps     # compression and two-tone sweeps, doc/sweeps.md and its plot (outside CI)
make datasheet  # the datasheet's tables and plots from fresh runs (outside CI)
make touchstone # build/touchstone/lna_CORNER_RANGE.s2p, linear 0.1 to 40 GHz, both ranges, three corners (outside CI)
make cards      # model/lna_CORNER.spice, the model's card of each corner from the model bench (outside CI)
make views      # fails unless model/lna_CORNER.spice lie within 1 % of the cards fitted in build/signoff/lna and the Results table prints its spec/table.md
make readme-table  # the Results table rewritten from build/signoff/lna/spec/table.md (outside CI)
```

Both of the first two commands set up what they need on a fresh machine (a Python venv in `.venv`
with numpy, scikit-rf, matplotlib and pytest from `requirements.txt`). They need ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF (`openvaf`), which compiles the behavioural model,
KLayout's Python module in `$PYTHON_EXE` (by default `/opt/eda/bin/python3`), which places the
kit's PCells, and the sign-off command `signoff`, which checks the drawn core's DRC, LVS and
extraction and judges every row of the specification at every corner. Only a run whose last line
reads SIGNOFF PASS is signed off. `signoff/pending` holds the stretch row rejection_5g8, which is
missed and gates nothing, lna_hpf's missed rows, its views not written yet, and the
pseudo-differential version, which is not built. `.ci/run` runs `make test`, prints that list and the time it took.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: ptat_ref, bias_mirror, gain_stage, buffer, lna_core, coils, lna, esd, and for the filtered view hpf and lna_hpf |
| `layout/` | klayout.db scripts that draw from the kit's PCells: a file for each block of the core (`ptat_ref.py`, `bias_mirror.py`, `gain_stage.py`, `buffer.py`, `bypass.py`), `lna_core.py` that places and wires them, `esd.py` for the ESD cell, `hpf.py` for the filter's cell, `draw.py` with the helpers they share, and `esd_extracted.spice`, the ESD cell's netlist with Magic's wiring |
| `benches/` | ngspice decks: ac, noise, sp, tran, startup, range_edges, tones, kick, ref, esd, ripple, recovery, brownout, blocker, the filter cell's hpf and the datasheet's noise_parts, with the sampler load, the supply lead and each configuration's view file |
| `model/` | `lna.va`, the behavioural model in Verilog-A for OpenVAF |
| `lnameas/` | measurements read from ngspice's raw files (S-parameters through scikit-rf), the loop and model benches, the sweeps, the crossings report and the datasheet's tables and plots |
| `signoff/` | the locked limits, the configurations `lna.toml` (whole circuit), `lna_core.toml` (drawn core), `esd.toml` (drawn ESD cell, its own limits), `lna_hpf.toml` and `hpf.toml` (the filtered view and the filter's cell, own limits), `crossings/`, `sweeps/` and `datasheet/` (runs outside CI) and the pending list |
| `tests/` | pytest tests of the measurements, their input decks in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its tables and plots, design notes, the design review table, the crossings, the sweeps, the typical results and the layout picture |
