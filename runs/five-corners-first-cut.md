# First cut at five corners, schematic

This record is from `signoff run signoff/eggref.toml`, run once in the working tree at commit 14baf32, the first cut with the five-corner limits. It took 12 min 47 s on 8 cores. Every figure is from the schematic. The table below the line is signoff's spec/table.md, copied unedited.

The verdict was SIGNOFF FAIL. Four rows missed: tm_estimate at fs_hot (-0.577 mV on sample 27, 4 of 150 values outside), psrr at fs_hot and 1.7 V (37.0 dB), headroom_top at sf_cold (0.081 V) and headroom_bottom at fs_hot (0.044 V). The stretch row tc_extracted read 32.3 ppm/C at fs_hot. model_vref has no bench yet. The faults check did not run the drains_unswapped fault, because the pair's schematic had been edited in the working tree during the run, so its patch no longer applied. The other two faults were caught.

---

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at the typical corner | at least 1.17, at most 1.27 | 1.2314 | V | tt | 1.2314 | 1.2314 | met on the schematic |
| Vref at every corner, on the extracted core | at least 1.17, at most 1.27 | 1.2314 | V | tt | 1.2251 | 1.2314 | met on the schematic |
| Box temperature coefficient, -40 to 125 C | at most 60 | 32.297 | ppm/C | fs_hot | 20.793 | 32.297 | met on the schematic |
| Box temperature coefficient after extraction | at most 30 | 32.297 | ppm/C | fs_hot | 20.793 | 32.297 | missed on the schematic (stretch) |
| Vref mismatch sigma at typical | at most 7 | 3.8313 | mV | tt, sigma of 30 samples | 3.8313 | 3.8313 | met on the schematic |
| Vref mismatch sigma at typical | at most 4 | 3.8313 | mV | tt, sigma of 30 samples | 3.8313 | 3.8313 | met on the schematic (stretch) |
| Test-mode offset estimate against the open-loop offset, every sample | at least -0.5, at most 0.5 | -0.57685 | mV | fs_hot sample 27 | -0.57685 | 0.50589 | missed on the schematic |
| PSRR at 1 kHz | at least 50 | 36.998 | dB | fs_hot vdd=1.7 | 36.998 | 65.21 | missed on the schematic |
| Loop phase margin into 10 pF | at least 50 | 72.368 | deg | ff_hot | 72.368 | 76.238 | met on the schematic |
| Vref error from final, 50 us after a 10 us supply ramp | at most 1 | 8.1562e-09 | % | ff_hot | 0 | 8.1562e-09 | met on the schematic |
| Bias current error from final, 50 us after a 10 us supply ramp | at most 1 | 1.4754e-06 | % | tt | 3.23e-09 | 1.4754e-06 | met on the schematic |
| Supply current, enabled | at most 40 | 33.205 | uA | tt | 33.205 | 33.205 | met on the schematic |
| Model against transistors, Vref over -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| Drawn core area | no limit |  | um2 |  |  |  | not measured (stretch) |
| Pair tail VSD beyond its VDSAT, at the top of the input range | at least 0.1 | 0.081431 | V | sf_cold | 0.081431 | 0.86713 | missed on the schematic |
| Pair VSD beyond 4 kT/q, at the bottom of the input range | at least 0.1 | 0.043965 | V | fs_hot | 0.043965 | 0.81339 | missed on the schematic |
| Worst settling error of the start-up cases, both TM levels and offset signs | at most 1 | 8.287e-09 | % | fs_hot | 0 | 8.287e-09 | met on the schematic |
| Lowest final VREF of the start-up cases | at least 1.1 | 1.2057 | V | sf_cold | 1.2057 | 1.212 | met on the schematic |
| Highest final VREF of the start-up cases | at most 1.3 | 1.2508 | V | tt | 1.2445 | 1.2508 | met on the schematic |
| Start-up push current left into X once started | at most 1 | 2.5858e-05 | nA | fs_hot | 3.2286e-15 | 2.5858e-05 | met on the schematic |
| Worst settling error from the held zero-current state, both TM levels and offset signs | at most 1 | 2.1663e-06 | % | fs_hot | 2.1092e-07 | 2.1663e-06 | met on the schematic |
| Lowest final VREF from the held zero-current state | at least 1.1 | 1.2057 | V | sf_cold | 1.2057 | 1.212 | met on the schematic |
| Power-up settling error, 100% where VREF did not start | at most 1 | 8.1562e-09 | % | ff_hot | 0 | 8.1562e-09 | met on the schematic |
| Power-up settling error over the mismatch samples, 100% where VREF did not start | at most 1 | 8.1756e-09 | % | tt sample 3 | 0 | 8.1756e-09 | met on the schematic |
| VREF of every mismatch sample lies in the started window | at least 1100, at most 1300 | 1240.9 | mV | tt sample 26 | 1223.2 | 1240.9 | met on the schematic |
| Test-mode estimate moved by a +1 mV pair offset | at least 0.9, at most 1.1 | 0.98645 | mV | fs_hot | 0.98645 | 1.0045 | met on the schematic |
| Open-loop offset moved by a +1 mV pair offset | at least 0.9, at most 1.1 | 0.97315 | mV | fs_hot | 0.97315 | 0.99123 | met on the schematic |
| Supply current with EN low | at most 100 | 6.5548 | nA | ff_hot | 0.22976 | 6.5548 | met on the schematic |
| Magnitude of VREF with EN low | at most 10 | 0.010841 | mV | fs_hot | 0.00022022 | 0.010841 | met on the schematic |
