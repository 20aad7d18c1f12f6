# Two-range UWB LNA on IHP SG13G2

A low-noise amplifier for the receive path of an impulse-radar sensor.

## Results

Figures of the extracted core from `signoff run signoff/lna.toml`. The table is the run's own
`spec/table.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range voltage gain V(RFOUT)/V(RFIN) at 7.875 GHz | at least 12 | 16.649 | dB | slow_cold | 16.649 | 19.828 | met |
| gain step between the ranges at 7.875 GHz | at least 8, at most 12 | 11.086 | dB | fast_hot | 9.914 | 11.086 | met |
| gain step between the ranges at 7.875 GHz, fixed-seed mismatch samples | at least 8, at most 12 | 11 | dB | tt sample 4 | 10.718 | 11 | met |
| least mu factor from 0.5 to 20 GHz, high range, 50 ohm ports | at least 1.1 | 1.999 |  | fast_hot | 1.999 | 2.3619 | met |
| VDD current at 1.5 V and 27 C, taken at the end of the start-up transient | at most 4 | 1.8943 | mA | tt | 1.8943 | 1.8943 | met |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 18.597 | dB | tt | 18.597 | 18.597 | met |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 16.508 | dB | slow_cold | 16.508 | 19.846 | met |
| high-range gain at 5.8 GHz below the least in-band gain | at least 10 | 7.0723 | dB | slow_cold | 7.0723 | 9.636 | missed (stretch) |
| greatest \|S11\| from 15 to 45 GHz, high range: margin from negative input resistance | at most 0.9 | 0.83204 |  | slow_cold | 0.81402 | 0.83204 | met |
| high-range gain at 7.875 GHz run again after the low range, less the first run, same mismatch sample | at least -0.001, at most 0.001 | 0 | dB | tt sample 1 | 0 | 0 | met |
| peak VDD against GND, 2 kV zaps of both signs into VDD against GND (VDS_MAX); zaps into RFIN at 300 V in this run | at most 3 | 2.3444 | V | slow_cold vzap_rfin=300 | 2.2884 | 2.3444 | met |
| Q1's current 1 us after the dip's return against its value before the dip | at least -5, at most 5 | 1.0094e-07 | % | fast_hot | -9.5474e-08 | 1.0094e-07 | met |
| noise figure at 7.875 GHz, low range, a row whose bench gave no value | at most 5 |  | dB |  |  |  | not measured |

`make` writes the typical figures of every bench to `doc/results_tt.md`.

## Use

```
make          # runs every bench at tt
# a comment line in a code block
make test     # measurement tests, then `signoff run` on each configuration in signoff/
```

| Folder | Contents |
|---|---|
| `circuit/` | one block a file |
