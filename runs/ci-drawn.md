# Sign-off on a clean clone, core and pair drawn

This record is from `bash .ci/run` with CI=true and an empty HOME, run in a fresh clone of commit a7c4b6e on an 8-core machine. It took 15 min 56 s in all, of which `signoff run signoff/eggref.toml` took about 14 min (spec 352 s, faults 478 s). The core and the pair were simulated from their extracted layouts (capacitance only), and the amplifier, bias and start-up from their schematics.

| Configuration | Verdict | Checks |
|---|---|---|
| signoff/eggref.toml | SIGNOFF OPEN | spec 31 of 32 items (model_vref, pending: no model yet); faults 4 of 4 caught |
| signoff/eggref_core.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_pair.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3, faults 2 of 2 |

pytest ran 102 tests, all passed. The stretch row sigma_stretch read 4.27 mV against 4 mV. The table below the line is signoff's spec/table.md of signoff/eggref.toml in that run, copied unedited.

---

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at the typical corner | at least 1.17, at most 1.27 | 1.2313 | V | tt | 1.2313 | 1.2313 | met on the schematic |
| Vref at every corner, on the extracted core | at least 1.17, at most 1.27 | 1.2313 | V | tt | 1.2249 | 1.2313 | met on the schematic |
| Box temperature coefficient, -40 to 125 C | at most 60 | 22.008 | ppm/C | ss_cold | 19.821 | 22.008 | met on the schematic |
| Box temperature coefficient after extraction | at most 30 | 22.008 | ppm/C | ss_cold | 19.821 | 22.008 | met on the schematic (stretch) |
| Vref mismatch sigma at typical | at most 7 | 4.2668 | mV | tt, sigma of 30 samples | 4.2668 | 4.2668 | met on the schematic |
| Vref mismatch sigma at typical | at most 4 | 4.2668 | mV | tt, sigma of 30 samples | 4.2668 | 4.2668 | missed on the schematic (stretch) |
| Test-mode offset estimate against the open-loop offset, every sample | at least -0.5, at most 0.5 | 0.38893 | mV | sf_cold sample 14 | -0.23698 | 0.38893 | met on the schematic |
| PSRR at 1 kHz | at least 50 | 64.43 | dB | ss_cold vdd=1.7 | 64.43 | 67.242 | met on the schematic |
| Loop phase margin into 10 pF | at least 50 | 62.665 | deg | fs_hot | 62.665 | 69.447 | met on the schematic |
| Vref error from final, 50 us after a 10 us supply ramp | at most 1 | 2.035e-08 | % | ss_cold | 0 | 2.035e-08 | met on the schematic |
| Bias current error from final, 50 us after a 10 us supply ramp | at most 1 | 1.745e-06 | % | tt | 1.4363e-14 | 1.745e-06 | met on the schematic |
| Supply current, enabled | at most 40 | 33.991 | uA | tt | 33.991 | 33.991 | met on the schematic |
| Model against transistors, Vref over -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| Drawn core area | no limit | 9803.6 | um2 | the bounding box of eggref_core | 9803.6 | 9803.6 | measured (stretch) |
| Pair tail VSD beyond its VDSAT, at the top of the input range | at least 0.1 | 0.11553 | V | sf_cold | 0.11553 | 0.91743 | met on the schematic |
| Pair VSD at its own drains beyond 4 kT/q, at the bottom of the input range | at least 0.1 | 0.13063 | V | fs_hot | 0.13063 | 0.86985 | met on the schematic |
| Worst settling error of the start-up cases, both TM levels and offset signs | at most 1 | 8.2958e-09 | % | sf_cold | 5.0311e-09 | 8.2958e-09 | met on the schematic |
| Lowest final VREF of the start-up cases | at least 1.1 | 1.2054 | V | sf_cold | 1.2054 | 1.2119 | met on the schematic |
| Highest final VREF of the start-up cases | at most 1.3 | 1.2507 | V | tt | 1.2443 | 1.2507 | met on the schematic |
| Start-up cell's current into X once started, read in its X pin | at most 1 | 0.013187 | nA | ff_hot | 0.00086756 | 0.013187 | met on the schematic |
| Worst settling error from the held zero-current state, both TM levels and offset signs | at most 1 | 2.6275e-06 | % | ff_hot | 6.5022e-07 | 2.6275e-06 | met on the schematic |
| Lowest final VREF from the held zero-current state | at least 1.1 | 1.2054 | V | sf_cold | 1.2054 | 1.2119 | met on the schematic |
| Power-up settling error, 100% where VREF did not start | at most 1 | 2.035e-08 | % | ss_cold | 0 | 2.035e-08 | met on the schematic |
| Power-up settling error over the mismatch samples, 100% where VREF did not start | at most 1 | 2.0253e-08 | % | tt sample 18 | 0 | 2.0253e-08 | met on the schematic |
| VREF of every mismatch sample lies in the started window | at least 1100, at most 1300 | 1242.6 | mV | tt sample 21 | 1223.2 | 1242.6 | met on the schematic |
| Test-mode estimate moved by +1 mV on pair A's gates | at least 0.9, at most 1.1 | 1.0067 | mV | ff_hot | 0.99996 | 1.0067 | met on the schematic |
| Open-loop offset moved by +1 mV on pair A's gates | at least 0.9, at most 1.1 | 0.98978 | mV | fs_hot | 0.98978 | 0.99187 | met on the schematic |
| Test-mode estimate moved by +1 mV on pair A's gates, every mismatch sample | at least 0.9, at most 1.1 | 1.0069 | mV | tt sample 23 | 1.0002 | 1.0069 | met on the schematic |
| Loop phase margin into 10 pF with TM high | at least 50 | 62.667 | deg | fs_hot | 62.667 | 69.458 | met on the schematic |
| VREF at the loop bench's operating point, TM low | at least 1.1, at most 1.3 | 1.2314 | V | tt | 1.2249 | 1.2314 | met on the schematic |
| VREF at the loop bench's operating point, TM high | at least 1.1, at most 1.3 | 1.2314 | V | tt | 1.2249 | 1.2314 | met on the schematic |
| Loop sign with TM high in the sign bench, 1 for negative feedback | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bias kick drain current once started | at most 10 | 0.012359 | nA | ff_hot vdd=1.9 | 2.5461e-08 | 0.012359 | met on the schematic |
| Supply current with EN low | at most 100 | 10.248 | nA | ff_hot | 0.47317 | 10.248 | met on the schematic |
| Magnitude of VREF with EN low | at most 10 | 0.011949 | mV | fs_hot | 0.00021447 | 0.011949 | met on the schematic |
