# Mismatch samples

The sigma column of the VREF row holds no number.

## Statistics

| Figure | Corner | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Worst sample |
|---|---|---|---|---|---|---|
| VREF | tt | 200 | 1231.648 | n/a | 1247.000 | 34 |
| Estimate error | ff_hot | 100 | -0.070 | 0.137 | -0.419 | 91 |
