| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip error at the 125 C code | at least -2, at most 2 | -1.2324 | C | ff_hot | -1.2324 | -0.6317 | met on the schematic |
| residual offset of an op-amp after calibration, over the mismatch run | at least -0.15, at most 0.15 | -0.29334 | mV | tt sample 2 | -0.29334 | 0.1 | missed on the schematic |
| op-amp offset before calibration, search state, 3 sigma over the mismatch run | at least -3, at most 3 | 3.3371 | mV | ss_cold, 3sigma of 16 samples | -3.225 | 3.3371 | missed on the schematic |
| trip error over the mismatch population, codes 0 to 125 C, 3 sigma bounds | at least -1.5, at most 1.5 |  | C |  |  |  | not measured |
