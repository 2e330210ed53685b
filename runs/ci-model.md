# Sign-off on a clean clone, with the model and the datasheet

This record is from `bash .ci/run` with CI=true and an empty HOME, run in a fresh clone of commit eb9fa23 on an 8-core machine. It took 17 min 48 s in all. In `signoff run signoff/eggref.toml` the spec took 339 s and the faults 632 s. The core and the pair were simulated from their extracted layouts (capacitance only), and the amplifier, bias and start-up from their schematics. The run ended with `make datasheet`, which wrote doc/datasheet.md and its four curves from this sign-off run.

| Configuration | Verdict | Checks |
|---|---|---|
| signoff/eggref.toml | SIGNOFF PASS | spec 36 of 36 items; faults 5 of 5 caught |
| signoff/eggref_core.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_pair.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3, faults 2 of 2 |

pytest ran 245 tests, all passed. The table below the line is signoff's spec/table.md of signoff/eggref.toml in that run, copied unedited.

---

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at the typical corner | at least 1.17, at most 1.27 | 1.2314 | V | tt | 1.2314 | 1.2314 | met on the schematic |
| Vref at every corner, on the extracted core | at least 1.17, at most 1.27 | 1.2314 | V | tt | 1.2249 | 1.2314 | met on the schematic |
| Box temperature coefficient, -40 to 125 C | at most 60 | 21.797 | ppm/C | ss_cold | 20.003 | 21.797 | met on the schematic |
| Box temperature coefficient after extraction | at most 30 | 21.797 | ppm/C | ss_cold | 20.003 | 21.797 | met on the schematic (stretch) |
| Vref mismatch sigma at typical | at most 7 | 3.0459 | mV | tt, sigma of 30 samples | 3.0459 | 3.0459 | met on the schematic |
| Vref mismatch sigma at typical | at most 4 | 3.0459 | mV | tt, sigma of 30 samples | 3.0459 | 3.0459 | met on the schematic (stretch) |
| Test-mode offset estimate against the open-loop offset, every sample | at least -0.5, at most 0.5 | 0.38072 | mV | sf_cold sample 14 | -0.2346 | 0.38072 | met on the schematic |
| PSRR at 1 kHz | at least 50 | 57.959 | dB | ss_cold vdd=1.7 | 57.959 | 61.578 | met on the schematic |
| Loop phase margin into 10 pF | at least 50 | 59.271 | deg | fs_hot | 59.271 | 65.986 | met on the schematic |
| Vref error from final, 50 us after a 10 us supply ramp | at most 1 | 8.1398e-09 | % | ss_cold | 0 | 8.1398e-09 | met on the schematic |
| Bias current error from final, 50 us after a 10 us supply ramp | at most 1 | 2.5195e-06 | % | tt | 6.7829e-09 | 2.5195e-06 | met on the schematic |
| Supply current, enabled | at most 40 | 33.991 | uA | tt | 33.991 | 33.991 | met on the schematic |
| Model against transistors, Vref over -40 to 125 C | at most 2 | 0.0028919 | mV | tt | 0.0028919 | 0.0028919 | met on the schematic |
| Drawn core area | no limit | 9803.6 | um2 | the bounding box of eggref_core | 9803.6 | 9803.6 | measured (stretch) |
| Pair tail VSD beyond its VDSAT, at the top of the input range | at least 0.1 | 0.12015 | V | sf_cold | 0.12015 | 0.91826 | met on the schematic |
| Pair VSD at its own drains beyond 4 kT/q, at the bottom of the input range | at least 0.1 | 0.12983 | V | fs_hot | 0.12983 | 0.86522 | met on the schematic |
| Worst settling error of the start-up cases, both TM levels and offset signs | at most 1 | 8.2709e-09 | % | ss_cold | 4.1355e-09 | 8.2709e-09 | met on the schematic |
| Lowest final VREF of the start-up cases | at least 1.1 | 1.2054 | V | sf_cold | 1.2054 | 1.2119 | met on the schematic |
| Highest final VREF of the start-up cases | at most 1.3 | 1.2508 | V | tt | 1.2442 | 1.2508 | met on the schematic |
| Start-up cell's current into X once started, read in its X pin | at most 1 | 0.012898 | nA | ff_hot | 0.00086991 | 0.012898 | met on the schematic |
| Worst settling error from the held zero-current state, both TM levels and offset signs | at most 1 | 2.2552e-06 | % | sf_cold | 4.9492e-07 | 2.2552e-06 | met on the schematic |
| Lowest final VREF from the held zero-current state | at least 1.1 | 1.2054 | V | sf_cold | 1.2054 | 1.2119 | met on the schematic |
| Power-up settling error, 100% where VREF did not start | at most 1 | 8.1398e-09 | % | ss_cold | 0 | 8.1398e-09 | met on the schematic |
| Power-up settling error over the mismatch samples, 100% where VREF did not start | at most 1 | 2.8411e-08 | % | tt sample 5 | 0 | 2.8411e-08 | met on the schematic |
| VREF of every mismatch sample lies in the started window | at least 1100, at most 1300 | 1242.5 | mV | tt sample 4 | 1226.5 | 1242.5 | met on the schematic |
| Test-mode estimate moved by +1 mV on pair A's gates | at least 0.9, at most 1.1 | 1.0084 | mV | ff_hot | 1.0016 | 1.0084 | met on the schematic |
| Open-loop offset moved by +1 mV on pair A's gates | at least 0.9, at most 1.1 | 0.99154 | mV | fs_hot | 0.99154 | 0.99347 | met on the schematic |
| Test-mode estimate moved by +1 mV on pair A's gates, every mismatch sample | at least 0.9, at most 1.1 | 1.0083 | mV | tt sample 23 | 1.0019 | 1.0083 | met on the schematic |
| Loop phase margin into 10 pF with TM high | at least 50 | 59.275 | deg | fs_hot | 59.275 | 65.987 | met on the schematic |
| VREF at the loop bench's operating point, TM low | at least 1.1, at most 1.3 | 1.2314 | V | tt | 1.2249 | 1.2314 | met on the schematic |
| VREF at the loop bench's operating point, TM high | at least 1.1, at most 1.3 | 1.2314 | V | tt | 1.2249 | 1.2314 | met on the schematic |
| Loop sign with TM high in the sign bench, 1 for negative feedback | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Bias kick drain current once started | at most 10 | 0.012359 | nA | ff_hot vdd=1.9 | 2.546e-08 | 0.012359 | met on the schematic |
| Supply current with EN low | at most 100 | 10.801 | nA | ff_hot | 0.58221 | 10.801 | met on the schematic |
| Magnitude of VREF with EN low | at most 10 | 0.0092981 | mV | fs_hot | 2.8978e-05 | 0.0092981 | met on the schematic |
| VREF error from final, 50 us after EN rises with the supply steady, 100% where VREF did not start | at most 1 | 1.0514e-05 | % | sf_cold | 2.0455e-07 | 1.0514e-05 | met on the schematic |
| Time from the EN edge until VREF stays within 1% of final | no limit | 5.8262 | us | tt | 4.2103 | 9.275 | measured on the schematic (stretch) |
| Time from the start of a 10 us supply ramp until VREF stays within 1% of final | no limit | 14.454 | us | tt | 11.27 | 19.162 | measured on the schematic (stretch) |
| Magnitude of the VREF slope against VDD from 1.7 to 1.9 V, end points | at most 3162 | 233.79 | uV/V | fs_hot | 1.082 | 233.79 | met on the schematic |
| PSRR at 10 kHz | no limit | 39.653 | dB | tt vdd=1.7 | 37.965 | 41.739 | measured on the schematic (stretch) |
| PSRR at 100 kHz | no limit | 19.858 | dB | tt vdd=1.7 | 18.199 | 21.727 | measured on the schematic (stretch) |
| Share of the VREF noise power from 10 Hz to 100 kHz made by the res_high_po resistors | at least 1 | 9.5912 | % | tt | 9.5912 | 9.5912 | met on the schematic |
| VREF noise density at 1 kHz | no limit | 770.36 | nV/rtHz | tt | 770.36 | 770.36 | measured on the schematic (stretch) |
| VREF noise from 0.1 to 10 Hz | no limit | 42.342 | uV rms | tt | 42.342 | 42.342 | measured on the schematic (stretch) |
| VREF noise from 10 Hz to 100 kHz | no limit | 130.96 | uV rms | tt | 130.96 | 130.96 | measured on the schematic (stretch) |
| Box temperature coefficient of the model, -40 to 125 C | at most 60 | 20.973 | ppm/C | tt | 20.973 | 20.973 | met on the schematic |
