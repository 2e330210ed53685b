# Clean-clone CI run with the start-up's level stage

This record is from `bash .ci/run` with CI=true, an empty HOME and only PATH, PDK_ROOT, PDK and PYTHON_EXE passed on, run in a fresh clone of commit 2246589 with a copy of shared/ beside it, on an 8-core machine with no other job running. It took 38 min 46 s in all (236.5 CPU-minutes of user time). The 333 tests passed, and `make datasheet` wrote doc/datasheet.md and its four curves from this run, which are committed as that run wrote them.

| Configuration | Verdict | Items |
|---|---|---|
| signoff/eggref.toml | SIGNOFF OPEN | spec 45 of 46 in 1340 s, the open row being `dip_peak_slow_edges`; faults 6 of 6 caught in 271 s |
| signoff/eggref_amp.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_bias.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_core.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_macro.toml | SIGNOFF PASS | lef, drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_pair.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3, faults 2 of 2 |
| signoff/eggref_startup.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3 |
| signoff/hot_start.toml | SIGNOFF PASS | spec 1 of 1 in 188 s |

Every cell was simulated from its extracted layout (capacitance only). `signoff/pending` listed the one open row, `dip_peak_slow_edges` (1.315 V at sf_cold against 1.30 V), and the macro's area over its budget.

The start-up cell's new row `push_level_started` reads PUSH_B at 0.0016 to 0.0096 V once the core current is sensed, worst at fs_hot and 1.7 V. The row `hot_start` reads the final VREF of all 120 samples at 1.2179 to 1.2385 V. Against the clean-clone run of commit 3f62d6d (`runs/ci-amp-floor.md`), supply current at tt rose from 36.6 to 36.8 uA with the level stage's load, while at fs_hot and ff_hot, where the old inverter's PMOS was on with the comparator's output high, it fell from 56.0 to 55.6 uA and the power from 103.6 to 101.8 uW. PSRR at 1 kHz at ss_cold and 1.7 V reads 58.0 dB against 55.4 dB. `signoff sim` of the psrr bench there read the same two figures on the new and the old start-up layout, and 58.1 dB on both start-up schematics, so the loss came with the old layout; its cause was not looked for. Every other figure of the datasheet moved by at most one in its last printed digit.

The same `bash .ci/run` on a clean clone of commit 69b5c5c, which read the row `hot_start` with the top bench at its two fs corners, passed with the same verdicts in 43 min 28 s (278.8 CPU-minutes), 58 of them in that row's 120 top-bench runs. That row now has its own deck (commit 2246589), whose 120 runs took 23.4 CPU-minutes in the run above. The largest users in the run above were the top bench (37.6 CPU-minutes), the offset bench (29.8), the start-up bench (28.5), the row `hot_start` (23.4), the pair's own bench (17.8), the temperature bench (15.5) and the dip bench (13.6), read from the run folders' file times.

The machine ran slower during these runs than at the start of the session: `signoff sim signoff/eggref.toml top --corner tt` (34 runs) took 946 CPU-seconds at the start of the session on commit 1b338d0, 1228 on the same commit at 17:50 UTC, and 1270 on commit 2246589 after the run above. At the first speed the run above would take about 176 CPU-minutes, against the 149 of `runs/ci-amp-floor.md`.
