# Two-range UWB LNA on IHP SG13G2

A low-noise amplifier for the receive path of an impulse-radar presence and vital-sign sensor. It
takes 50 ohm single-ended from the antenna and gives at least 12 dB of voltage gain, V(RFOUT)/V(RFIN),
across 7.375 to 8.375 GHz into the sampler. RANGE = 1 selects the high-gain range, RANGE = 0 a range
about 10 dB lower for close targets. It runs from 1.35 to 1.65 V and -40 to 105 C with nothing
trimmed.

The input is a common-base npn13G2 whose base is driven by the inverted secondary of a transformer in
its emitter, so the input conductance is gm(1 + k n) and 10 mS of gm gives a 50 ohm match. The input
device runs from a PTAT current, so gm = IC/VT and the match holds over temperature. The collector
drives an LC tank, and an emitter follower drives the sampler. In the low range a hv NMOS switch
connects a MIM-coupled rppd across the tank.

```
  VDD ──┬───────────────────────────────┬──────────────┐
        │                         L3 ‖ CT ‖ RDQ        │
  [ptat_ref]──IREF──►[bias_mirror]      │ C1           │
                       │ VB1  │ VBT     ├──►[buffer]───┴──► RFOUT ──► sampler (100 ohm + 200 fF)
                       │      └─────────┼──►  tail
                      L2 (secondary, inverted, k = 0.7)  │
                       │ B1         [gain_stage]: Q1, input MIM,
  RFIN ── E1 ──────── Q1 emitter      C1 ─ MIM ─ hv NMOS ─ rppd ─ GND (gate: RANGE ─► inverter)
           └── L1 (primary) ── GND
```

L1, L2 and L3 are lumped coil models with Q = 10 at 7.875 GHz (`circuit/coils.spice`). Everything else
is the active core, `circuit/lna_core.spice`, which is not drawn yet.

## Results

Schematic figures from `signoff run signoff/lna.toml` on the commit that carries this table, with the
supply fed through 1 nH and 0.2 ohm and RFOUT loaded by the sampler's 100 ohm rppd and 200 fF
cap_cmim. Corners: tt (1.5 V, 27 C), slow_cold (ss, 1.35 V, -40 C, wcs passives and HBT), fast_hot
(ff, 1.65 V, 105 C, bcs).

| Row | Limit | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|---|
| High-range gain at 7.875 GHz | 12 min | 17.40 | 16.16 | 17.58 | dB |
| High-range gain, least in band | 10 min | 15.63 | 14.11 | 15.23 | dB |
| Gain step | 8 to 12 | 10.03 | 9.47 | 9.52 | dB |
| Gain step, 10 mismatch samples at tt | 8 to 12 | 9.74 to 10.69 | | | dB |
| S11 in band, high range | -8 max | -13.6 | -15.3 | -12.7 | dB |
| S11 in band, low range | -8 max | -18.7 | -21.1 | -16.6 | dB |
| NF at 7.875 GHz, high range | 5 max (4 stretch at tt) | 3.63 | 3.27 | 4.04 | dB |
| mu, 0.5 to 20 GHz, high range | 1.1 min | 2.43 | 2.46 | 2.33 | |
| mu, 0.5 to 20 GHz, low range | 1.1 min | 2.47 | 2.49 | 2.38 | |
| Transient gain, -40 dBm tone | 12 min | 17.41 | 16.09 | 17.66 | dB |
| Input device current after a 100 us ramp | 100 to 500 | 232 | 163 | 326 | uA |
| Supply current at 1.5 V, 27 C | 4 max | 1.94 | | | mA |
| Bias helper phase margin | 45 min | 105 | 117 | 80 | deg |
| Rejection at 5.8 GHz (stretch) | 10 min | 8.3 | 7.2 | 7.4 | dB |

The input device current is read through L1 with the 50 ohm source connected, which takes about 13 %
of the emitter's DC current. Input P1dB and the model's agreement wait for the behavioural model. `make`
writes the typical figures of every bench to `doc/results_tt.md`.

## Use

```
make          # every bench at tt through `signoff sim`, and doc/results_tt.md
make test     # measurement tests, then `signoff run` on each configuration in signoff/
```

Both commands set up what they need on a fresh machine (a Python venv in `.venv` with numpy and
pytest from `requirements.txt`). They need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and
the sign-off command `signoff`, which judges every row of the specification at every corner. Only a
run whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows
and parts in `signoff/pending` are not met or not built yet. `.ci/run` runs `make test` and prints that
list.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one block a file: ptat_ref, bias_mirror, gain_stage, buffer, lna_core, coils, lna |
| `benches/` | ngspice decks: ac, noise, sp, tran, startup, large, ref, with the sampler load and the supply lead |
| `lnameas/` | measurements read from ngspice's raw files (gain, S11, NF, mu, Tian loop gain, tone amplitude) and the loop bench |
| `signoff/` | the locked limits, the configuration `lna.toml` and the pending list |
| `tests/` | pytest tests of the measurements, their input decks in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | design notes, the design review table and the typical results |
