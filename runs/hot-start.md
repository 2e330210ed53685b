# Power-up at 125 C and 1.9 V over mismatch samples

Every run below starts the reference from the same supply ramp: VDD rises from 0 to 1.9 V in 10 us, EN follows it through 1 kohm, TM is low and VREF carries 10 pF. The first runs and `make hot` read it with the top bench (`bench/top.sp`, 20 ns steps to 200 us). The row `hot_start` of `signoff/hot_start.toml` now reads it with `bench/hot_start.sp`, which saves VREF alone and takes 50 ns steps to 150 us, for about half the CPU time of a top run. Every cell is its extracted layout (capacitance only), unless a line says otherwise. The rows hold the final VREF to 1.17 to 1.27 V. Samples are signoff's fixed seeds 1 to 40.

## Before the level stage

The row `hot_start` of `signoff/hot_start.toml`, at fs, 125 C and 1.9 V with passives low and high, was run on commit 1b338d0 from a configuration with the same cells, bench and row (its corners then named fs_hot_1v9 and fs_hot_1v9_rc_high). 14 of 80 samples stayed near 0.9 V, in the state where the push inverter holds PUSH_B part-way and the ramp reset keeps the late output units off.

| Passives | Samples outside 1.17 to 1.27 V | Final VREF of those samples (V) |
|---|---|---|
| low | 2 of 40 (samples 1 and 10) | 0.933 to 0.939 |
| high | 12 of 40 (samples 1, 5, 6, 10, 11, 15, 16, 19, 20, 21, 25 and 39) | 0.874 to 0.919 |

With the start-up's schematic and the other cells extracted, `signoff sim` at fs, 125 C, 1.9 V and passives high left 18 of 40 samples at 0.875 to 0.926 V. With the level stage's first cut (an L = 1 load) in the same schematic run, all 40 samples started, between 1.2179 and 1.2378 V.

## The row's own bench

`signoff run signoff/hot_start.toml --only spec`, with `bench/hot_start.sp` and the corners fs_hot_1v9_rc_low, fs_hot_1v9_rc_high and ss_hot_1v9_rc_low, was run on a work tree of commit 1b338d0 with that deck and configuration copied in, and on the level stage of commit 69b5c5c. On 1b338d0 it left the same 14 samples near 0.9 V as the top bench (samples 1 and 10 with passives low at 0.933 and 0.939 V, and the same twelve with passives high at 0.873 to 0.918 V), and every sample at ss_hot_1v9_rc_low started. With the level stage every one of the 120 samples started, at 1.2179 to 1.2385 V, the same final VREF as the top bench to 0.1 mV. The runs took 1941 and 1330 CPU-seconds on 8 cores.

## Cases that no bench runs

A trial deck, not kept, started the macro from the same ramp with 1 pF on VREF instead of 10 pF, pulled EN low from 150 to 170 us, and then browned the supply out to 1.0 V for 30 us with 2 us edges at 400 us, EN following the supply. `signoff sim` ran it on the level stage of commit 5b3a044, every cell extracted, over 10 mismatch samples at each of fs_hot_1v9_rc_low, fs_hot_1v9_rc_high and ss_hot_1v9_rc_low. Every one of the 30 samples started, fell to within 7 uV of VSS while EN was low, started again after EN and after the brown-out, and ended at its first final VREF (1.2235 to 1.2385 V). The highest VREF after EN returned was 1.2463 V and after the brown-out 1.2478 V.

## With the level stage

`make hot` (`signoff run corners/eggref_hot_start.toml --only spec --out build/hot_start`) ran on the design of commit 727ff14, in 35.7 minutes on 8 cores (278 CPU-minutes for 600 runs). In that run the corner ss_hot_1v9_rc_low was still defined in `corners/eggref_hot_start.toml`, its rows for the settling error and the peak were named without the suffix `_all`, and the row `hot_start` read the top bench at the two fs corners. After it, the corner moved into `signoff/hot_start.toml`, because the row `hot_start_all` has its worst figure there, and the row `hot_start` moved to its own bench at all three corners (above). `make hot` now also runs that row, and keeps the top bench for the rows that end in `_all`. No circuit changed. signoff's last line was `SIGNOFF PARTIAL eggref-hot-start (not signed off): 1 passed`, with every row met.

| Corner | Process | Passives | Final VREF, lowest (V) | Final VREF, highest (V) | Samples outside 1.17 to 1.27 V | Worst settling error (%) | Highest peak (V) |
|---|---|---|---|---|---|---|---|
| tt_hot_1v9_rc_low | tt | low | 1.2179 | 1.2377 | 0 of 40 | 0.0037 | 1.2467 |
| tt_hot_1v9 | tt | typical | 1.2173 | 1.2372 | 0 of 40 | 0.0069 | 1.2465 |
| tt_hot_1v9_rc_high | tt | high | 1.2172 | 1.2372 | 0 of 40 | 0.0130 | 1.2465 |
| ss_hot_1v9_rc_low | ss | low | 1.2187 | 1.2385 | 0 of 40 | 0.0040 | 1.2473 |
| ss_hot_1v9 | ss | typical | 1.2181 | 1.2381 | 0 of 40 | 0.0041 | 1.2473 |
| ss_hot_1v9_rc_high | ss | high | 1.2180 | 1.2380 | 0 of 40 | 0.0137 | 1.2474 |
| ff_hot_1v9_rc_low | ff | low | 1.2170 | 1.2369 | 0 of 40 | 0.0030 | 1.2459 |
| ff_hot_1v9 | ff | typical | 1.2164 | 1.2364 | 0 of 40 | 0.0114 | 1.2456 |
| ff_hot_1v9_rc_high | ff | high | 1.2163 | 1.2363 | 0 of 40 | 0.0113 | 1.2455 |
| sf_hot_1v9_rc_low | sf | low | 1.2156 | 1.2357 | 0 of 40 | 0.0027 | 1.2445 |
| sf_hot_1v9 | sf | typical | 1.2151 | 1.2353 | 0 of 40 | 0.0042 | 1.2444 |
| sf_hot_1v9_rc_high | sf | high | 1.2150 | 1.2353 | 0 of 40 | 0.0119 | 1.2444 |
| fs_hot_1v9_rc_low | fs | low | 1.2188 | 1.2384 | 0 of 40 | 0.0042 | 1.2472 |
| fs_hot_1v9 | fs | typical | 1.2181 | 1.2379 | 0 of 40 | 0.0138 | 1.2471 |
| fs_hot_1v9_rc_high | fs | high | 1.2179 | 1.2378 | 0 of 40 | 0.0127 | 1.2471 |

The table is read from signoff's spec/values.csv of the run, one line a corner. signoff's spec/table.md of the run, unedited:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Final VREF after a 10 us supply ramp at 125 C and 1.9 V, every mismatch sample | at least 1.17, at most 1.27 | 1.2384 | V | fs_hot_1v9_rc_low sample 10 | 1.2179 | 1.2384 | met |
| Final VREF after a 10 us supply ramp at 125 C and 1.9 V, every process and passives corner and mismatch sample | at least 1.17, at most 1.27 | 1.2385 | V | ss_hot_1v9_rc_low sample 10 | 1.215 | 1.2385 | met |
| VREF error from final 50 us after the same ramp, 100% where VREF did not start | at most 1 | 0.013766 | % | fs_hot_1v9 sample 16 | 0.0013398 | 0.013766 | met |
| Highest VREF during the same ramp | at most 1.3 | 1.2474 | V | ss_hot_1v9_rc_high sample 10 | 1.224 | 1.2474 | met |
