| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-range voltage gain V(RFOUT)/V(RFIN) at 7.875 GHz | at least 12 | 14.668 | dB | slow_cold | 14.668 | 15.459 | met |
| least mu factor from 0.5 to 20 GHz, high range, 50 ohm ports | at least 1.1 | 2.2976 |  | fast_hot | 2.2976 | 2.3988 | met |
| high-range gain from the EMF at 5.8 GHz below its value at 7.875 GHz | at least 20 | 14.841 | dB | slow_cold | 14.841 | 21.231 | missed |
| whole circuit in transient, high-range gain of a 7.875 GHz tone from 50 ohm | at least 12 | 14.2 | dB | tt | 14.2 | 14.2 | met |
| greatest \|S11\| from 15 to 45 GHz, high range: margin from negative input resistance | at most 0.8 | 0.87462 |  | slow_cold | 0.86216 | 0.87462 | missed |
