# Clean-clone CI run with the macro drawn

This record is from `bash .ci/run` with CI=true and an empty HOME, run in a fresh clone of commit 6b31a29 with a copy of shared/ beside it, on an 8-core machine. It took 17 min 26 s in all. The 302 tests passed, and `make datasheet` wrote doc/datasheet.md and its four curves from this run, which are committed as that run wrote them.

| Configuration | Verdict | Items |
|---|---|---|
| signoff/eggref.toml | SIGNOFF PASS | spec 41 of 41 in 685 s; faults 5 of 5 caught in 143 s |
| signoff/eggref_amp.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_bias.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_core.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2, faults 1 of 1 |
| signoff/eggref_macro.toml | SIGNOFF PASS | lef, drc, lvs, pex, spec 2 of 2 |
| signoff/eggref_pair.toml | SIGNOFF PASS | drc, lvs, pex, spec 3 of 3, faults 2 of 2 |
| signoff/eggref_startup.toml | SIGNOFF PASS | drc, lvs, pex, spec 2 of 2 |

In `signoff/eggref.toml` the core, pair, bias and start-up were simulated from their extracted layouts (capacitance only) and the amplifier from its schematic, listed finger by finger as drawn. `signoff/pending` listed three open items and no row: the macro's area over its budget, the records not rerun on the drawn macro, and the amplifier's extracted layout in the reference's benches.

The run before it, of commit 708dbc9 with the amplifier extracted in every bench, ended SIGNOFF FAIL on `signoff/eggref.toml` only: tm_estimate read 0.615 mV at sf_cold on sample 19, against 0.5 mV, with every other row met (`doc/failures.md`).

The same `bash .ci/run` was repeated on a fresh clone of commit 4267595, after two behaviour-preserving commits that share layout helpers (with unchanged GDS) and walk the noise bench's netlist once. It took 17 min 46 s, every configuration ended SIGNOFF PASS with the same items, and `make datasheet` wrote doc/datasheet.md and its curves byte for byte as committed.
