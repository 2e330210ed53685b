# Mismatch samples

The statistics table gives sigma in microvolts, so its heading no longer matches.

## Statistics

| Figure | Corner | Samples | Mean (mV) | Sigma (uV) | Worst (mV) | Worst sample |
|---|---|---|---|---|---|---|
| VREF | tt | 200 | 1231.648 | 5125 | 1247.000 | 34 |
| Estimate error | ff_hot | 100 | -0.070 | 137 | -0.419 | 91 |
