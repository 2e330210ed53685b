# Mismatch samples

The estimate rows are missing.

## Statistics

| Figure | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample |
|---|---|---|---|---|---|---|
| VREF | tt | 200 | 1231.648 | 5.125 | 1247.000 | 34 |
