# VREF sigma against the stretch row

The specification's stretch row asks for a VREF mismatch sigma of at most 4 mV at tt. With the input pair at 600 um2 a side (W=75 L=2, four devices a side) the row read 4.27 mV over its 30 samples and 5.12 mV over 200 (`make mc` on commit f4e64e2). The model's mismatch terms put 4.51 mV of the 4.67 mV that it predicts in the pair's offset through G, so every attempt below enlarges the pair. Each keeps the four devices a side, the ABBA array and the tail current, and was drawn by `layout/eggref_core.py`, checked by DRC and LVS (`signoff run signoff/eggref_pair.toml --only drc,lvs`) and simulated with the core and pair extracted.

| Attempt | Pair device, a side | Area a side | Sigma, 30 samples | Phase margin, ss_cold with passives low | PSRR at 1 kHz, ss_cold, 1.7 V | Top margin, sf_cold | Drain margin, fs_hot |
|---|---|---|---|---|---|---|---|
| Before | 4 x W=75 L=2 | 600 um2 | 4.27 mV | 61.0 deg | 64.4 dB | 0.116 V | 0.131 V |
| 1 | 4 x W=106 L=2.8 | 1187 um2 | 3.05 mV | 53.6 deg | 58.0 dB | 0.120 V | 0.130 V |
| 2 | 4 x W=84 L=3.5 | 1176 um2 | 3.13 mV | 53.4 deg | 58.1 dB | 0.105 V | 0.153 V |
| 3 | 4 x W=92 L=2.45 | 902 um2 | 3.66 mV | 57.0 deg | 60.5 dB | 0.118 V | 0.130 V |

The "Before" row and attempt 1 are from `make corners` (`runs/corners.md` of commits c2c1487 and of this change). Attempts 2 and 3 are single `signoff sim corners/eggref_corners.toml` runs of the loop, psrr, top and mismatch benches at the corners named, on copies of the project with the pair redrawn, and were not kept.

Attempt 1 keeps W/L near 37.5, so both pair margins stay where they were. Over 200 samples (`make mc`, `runs/mc.md`) its VREF sigma is 3.81 mV, and the model predicts 3.52 mV. It costs phase margin and supply rejection, because the larger gate area loads the core's Y node and the gate switches and couples the supply through the pair's well. The worst phase margin falls from 61.0 to 53.6 deg at the ss_cold crossing with passives low (59.3 deg at the five corners), and the worst PSRR at 1 kHz from 64.4 to 58.0 dB. Both stay above the specification's 50 deg and 50 dB.

Attempt 2 puts the area into length. It loses the same margin and PSRR as attempt 1, so the loss follows the gate area rather than the drain junctions, and it takes 15 mV from the top margin. Attempt 3 keeps more of the margins but would read near 4.3 mV over 200 samples by the same scaling, so it meets the row on its 30 samples only.

Attempt 1 is the design from here on.
