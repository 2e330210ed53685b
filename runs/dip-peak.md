# VREF peak after supply dips

Before this change a supply dip of 10 us with 0.5 us edges, EN tied to VDD, sent VREF up to 1.672 V at ff_hot when the supply came back from 1.2 V. While VDD is too low to hold VREF the loop winds the driver's gate D2 to the bottom, and the output source returns with the supply while the first stage slews D2 back through the driver's gates. The own rows added with the fix, `dip_peak` and `dip_recovery`, hold the peak at 1.30 V and VREF within 1% of final 50 us after the supply returns, over the twelve dips of `bench/dip.sp` at both TM levels and every corner.

The attempts below were trial decks beside the project, which were not kept: a 10 us supply ramp, then dips of 10 us and 100 us with 0.5 us edges to the depths named, 120 us apart, EN tied to VDD through 1 kohm and 10 pF on VREF. The amplifier was its schematic, with the mirror's drains swapped by TM in every attempt after the first row, and the core, pair, bias and start-up were their extracted layouts of commit 23fd6ba, on the nominal sample. The trials of attempts 1 to 3 ran ngspice without the HSPICE compatibility mode (ngbehavior=hsa) that signoff's runs set, and those of attempts 4 to 6 with it.

| Attempt | What changed | Worst peak | Where | What set the peak |
|---|---|---|---|---|
| Before | mirror and driver at L = 12, no floor | 1.672 V | ff_hot, 10 us at 1.2 V | D2 wound to the bottom; 1.415 V after 1.3 V at ff_hot, 1.379 V at fs_hot, 1.370 V after 100 us at 1.3 V at tt |
| 1 | a switched floor: a comparator on a copy of a driver finger against three quarters of a bias unit, an inverter, and a PMOS switch feeding D2 from a PBIAS source | 1.294 V | fs_hot, TM high, 10 us at 1.3 V | the driver's large gates; after dips to 1.4 V VREF was still in regulation with the driver turned down to meet a starved output source, and returned 70 mV high with the supply edge (1.293 V at ff_hot) |
| 2 | attempt 1 with mirror and driver at L = 6, 8 and 4 (W/L kept at 6 a device) | 1.274, 1.272 and 1.271 V | ff_hot and fs_hot, 10 us at 1.6 V and 100 us at 1.3 V | the supply edge alone; the Miller capacitor now turns the smaller driver on as VREF rises. Without the floor, L = 8 still peaked at 1.594 V after 1.2 V at ff_hot |
| 3 | the floor redrawn for the DC benches (`doc/failures.md`): gate switched between PBIAS and VDD, a resistor pull-up with a full PMOS switch, and a current mirror of gain sixteen from the copy's shortfall | 1.270 V (current mirror) | ff_hot, 10 us at 1.6 V | the switched versions left the DC benches on the zero-current state on 3 of 12 and 6 of 8 samples; the current mirror found the started state on all 12 |
| 4 | attempt 3's current mirror, read on cases beyond the bench: 1 pF on VREF, edges of 0.1 us and 5 us | 1.288 V | tt, 100 us at 1.3 V with 5 us edges | slow edges: the first stage wakes as the supply rises while the output source comes back with it and the driver sits at the floor's half of its current |
| 5 | attempt 4 with the floor's reference at one bias unit instead of three quarters, so that the driver stays near two thirds of its current | 1.272 V | tt, 10 us at 1.2 V with 20 us edges | edges of 1 to 20 us at tt: 1.294 V in attempt 4, 1.272 V here; but 7 of 200 samples of `make mc` at tt (amplifier extracted) stopped with VREF near 0.89 V before the late units joined, so this attempt was not kept |
| 6 | attempt 4 read with slow edges at every corner (a reading, not a change) | 1.386 V | sf_cold, 100 us at 1.1 V with 20 us edges | 1.352 V after 1.2 V there, 1.318 V at ss_cold; at the cold corners the first stage has no room below about 1.6 V, and the floor alone holds the driver at half its current while the output source returns |

Attempt 4 is the design in the project. Its amplifier is drawn and extracted in every bench of `signoff/eggref.toml`, where the dip bench runs ten dips with 0.5 us edges (10 us at 1.6, 1.5, 1.4, 1.3, 1.2, 1.1 and 0.9 V, 100 us at 1.4, 1.3 and 0.9 V), whose peak the row `dip_peak` holds, and two with slow edges (100 us at 1.3 V with 5 us edges, 10 us at 1.2 V with 20 us edges), whose peak the own row `dip_peak_slow_edges` holds and misses at the cold corners. That row stays open in `signoff/pending` with its figure, 1.315 V at sf_cold in the clean-clone CI run of commit 3f62d6d (`runs/ci-amp-floor.md`). `make corners` on commit 0b3fde0 (`runs/corners.md`) reads the fast-edge row at 1.3036 V at the ss_cold crossing with passives low, so the same cold-corner cause reaches the fast edges there. Only attempt 5 has tried to meet it so far, and the next attempt is to hold the late units off while the first stage's tail is starved, so that the output source cannot return before the loop can take it.
