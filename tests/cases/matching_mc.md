# Mismatch samples

A small record in the layout of the mismatch record, for the reader of its statistics table.

## Statistics

| Figure | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample |
|---|---|---|---|---|---|---|
| VREF | tt | 200 | 1231.648 | 5.000 | 1247.000 | 34 |
| Estimate error | ff_hot | 100 | -0.070 | 0.200 | -0.419 | 91 |
| Estimate error | fs_hot | 100 | -0.036 | 0.100 | 0.412 | 41 |

## Limits

| Row | Corner | Limit (mV) | Binding | Status | signoff's line |
|---|---|---|---|---|---|
| sigma | tt | at most 7 | yes | met on the schematic | 5 mV (at most 7) at tt, sigma of 200 samples |
