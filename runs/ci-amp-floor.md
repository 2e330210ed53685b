# Clean-clone CI run with the amplifier's mirror swap and driver floor

This record is from `bash .ci/run` with CI=true and an empty HOME, run in a fresh clone of commit 3f62d6d with a copy of shared/ beside it, on an 8-core machine with no other job running. It took 25 min 24 s in all (149 CPU-minutes of user time). The 329 tests passed, and `make datasheet` wrote doc/datasheet.md and its four curves from this run, which are committed as that run wrote them.

| Configuration | Verdict | Items |
|---|---|---|
| signoff/eggref.toml | SIGNOFF OPEN | spec 45 of 46 in 948 s, the open row being `dip_peak_slow_edges`; faults 6 of 6 caught in 182 s |
| signoff/eggref_amp.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_bias.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_core.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_macro.toml | SIGNOFF PASS | lef, drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_pair.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3, faults 2 of 2 |
| signoff/eggref_startup.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |

In `signoff/eggref.toml` every cell was simulated from its extracted layout (capacitance only), the amplifier included. `signoff/pending` listed the one open row, `dip_peak_slow_edges` (1.315 V at sf_cold against 1.30 V), and two open items without rows: the macro's area over its budget, and the records that `make corners`, `make mc` and `make model` had not yet made on this design.

The commits after 3f62d6d change the layout scripts' code without changing any cell's GDS (compared with KLayout's LayoutDiff, the planted faults' layouts included), the records and the scripts that write them and the datasheet, the README, the design review and this file.

The same `bash .ci/run` was repeated on a fresh clone of commit 7d5567d, after those commits. It took 24 min 27 s (146 CPU-minutes of user time), every configuration gave the same verdict with the same items (spec 45 of 46 in 931 s, faults 6 of 6 in 175 s for `signoff/eggref.toml`), and `make datasheet` wrote doc/datasheet.md and its curves byte for byte as committed.
