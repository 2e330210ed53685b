# VREF peak during start-up

Before this change VREF followed the supply for a few microseconds while the reference started, because the 22 output source units conducted as soon as the bias did, while the driver's gate D2 waited for the first stage. The sign-off run of commit 70f95bb printed peaks of 1.60 to 1.70 V from the 10 us supply ramp and 1.65 to 1.85 V from EN. The own rows added with the fix hold the peak at 1.30 V or less, from the ramp on the nominal sample and on 30 mismatch samples, from EN, over the start-up cases and from the held zero-current state.

Each attempt below keeps the amplifier's sizes, the core and the pair. Attempts 1 and 2 were trial decks that ramp the supply over 10 us with EN tied to it and brown out to 0.9 V (the schematics of the amplifier, bias and start-up beside the extracted core and pair of commit 5c554ba, nominal sample). Those decks were not kept. Attempt 3 is the design in the project, and its figures are from `signoff sim signoff/eggref.toml BENCH --corner CORNER` on it.

| Attempt | What changed | Peak from the 10 us ramp, nominal sample | What set the peak |
|---|---|---|---|
| Before | 22 output units on VREF | 1.704 V at tt, 1.60 to 1.70 V at five corners | the full source with D2 low |
| 1 | 10 output units on VREF from the start, the other 12 joined through a PMOS switch whose gate ramps down on an NMOS capacitor once core current is sensed; a sink on the comparator output so that a starved comparator reads "not started" | 1.33 V (fs_hot) to 1.53 V (sf_cold), 1.62 V in the brown-out recovery at ff_hot | the bias kick pulled PBIAS 0.4 V below its final level, and the first stage woke 15 us after the bias because one NBIAS unit charged its tail diode's gates |
| 2 | attempt 1 with a weaker bias kick (W=0.42 L=4), the tail family at L=2 and a kick on PTAIL, a ramp three times slower, and 7 to 12 early units tried | 10 early units: 1.290 to 1.386 V. 11 early units: 1.286 to 1.445 V. 8 and 7 early units: up to 1.60 V | with fewer early units than the core draws the loop lost its driver and overshot when the late units joined; with more, VREF rose under a first stage that had wound D2 down |
| 3 | attempt 2 with 11 early units, D2 pulled high while the kick runs, and a PMOS ramp capacitor that is small until the switch's threshold | 1.262 to 1.291 V in the trial deck | the first stage winds D2 down while VREF rises from the early units, so VREF overshoots by about 40 mV on the nominal sample and by up to 95 mV on a mismatch sample |

Attempt 3's own sign-off figures, with the amplifier and bias drawn and extracted (`signoff sim`, commit b5f8d16 plus the drawn cells), still missed on mismatch samples and at fs_hot: the top bench's highest of 30 samples read 1.317 V at tt, 1.325 V at ff_hot and 1.323 V at fs_hot, and the start-up cases 1.309 V at fs_hot. The first stage wound D2 down while VREF rose from the early units, and again when the late units joined.

| Attempt | What changed | Worst peak | What set the peak |
|---|---|---|---|
| 4 | attempt 3 with the preset released over several microseconds (PRESET_G charged by four bias units in series into a PMOS capacitor), tried with 11 and 12 early units, a fade capacitor of W=32, 48 and 64 (L=15) and a ramp capacitor of W=64, 80 and 96 | see below | |

The variants of attempt 4 were run as `signoff sim signoff/eggref.toml BENCH --corner CORNER` on copies of the project with the amplifier and bias extracted and the start-up a schematic:

| Early units | Fade, ramp capacitor | Start-up cases | Hold | Top, 30 samples | Start-up settling error at ss_cold |
|---|---|---|---|---|---|
| 11 | W=32, W=64 | | 1.323 V (tt) | 1.366 V (ff_hot) | |
| 12 | W=32, W=64 | | 1.287 V (tt) | 1.275 V (ff_hot) | |
| 12 | W=64, W=64 | 1.304 V (fs_hot) | 1.307 V (fs_hot) | 1.308 V (fs_hot) | 0.29% |
| 11 | W=64, W=64 | 1.306 V (tt) | 1.296 V (tt) | 1.306 V (ff_hot) | |
| 11 | W=64, W=96 | 1.278 V (tt) | | 1.268 V (ff_hot) | 1.85% |
| 11 | W=64, W=80 | 1.289 V (tt) | | 1.285 V (ff_hot) | 1.52% |
| 11 | W=48, W=80 | 1.287 V (fs_hot) | 1.287 V (fs_hot) | 1.279 V (ff_hot) | 0.79% |

Twelve early units give the driver more current before the late units join, which helps at tt, but at fs_hot, where the bias units carry 1.5 uA, they lift VREF faster than the first stage can follow. A slower fade holds VREF down longer, so that at ss_cold the reference had not settled 50 us after EN with the W=64 fade. The last line is the design in the project. Its late units then moved the bias cell's current at ss_cold by up to 3.5% while they joined, so they were given their own gate line (PLATE) with its own diode, which left the peaks within 3 mV in the trial deck (`doc/failures.md`). The figures of the whole sign-off run are in the README.
