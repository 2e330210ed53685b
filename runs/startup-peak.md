# VREF peak during start-up

Before this change VREF followed the supply for a few microseconds while the reference started, because the 22 output source units conducted as soon as the bias did, while the driver's gate D2 waited for the first stage. The sign-off run of commit 70f95bb printed peaks of 1.60 to 1.70 V from the 10 us supply ramp and 1.65 to 1.85 V from EN. The own rows added with the fix hold the peak at 1.30 V or less, from the ramp on the nominal sample and on 30 mismatch samples, from EN, over the start-up cases and from the held zero-current state.

Each attempt below keeps the amplifier's sizes, the core and the pair. Attempts 1 and 2 were trial decks that ramp the supply over 10 us with EN tied to it and brown out to 0.9 V (the schematics of the amplifier, bias and start-up beside the extracted core and pair of commit 5c554ba, nominal sample). Those decks were not kept. Attempt 3 is the design in the project, and its figures are from `signoff sim signoff/eggref.toml BENCH --corner CORNER` on it.

| Attempt | What changed | Peak from the 10 us ramp, nominal sample | What set the peak |
|---|---|---|---|
| Before | 22 output units on VREF | 1.704 V at tt, 1.60 to 1.70 V at five corners | the full source with D2 low |
| 1 | 10 output units on VREF from the start, the other 12 joined through a PMOS switch whose gate ramps down on an NMOS capacitor once core current is sensed; a sink on the comparator output so that a starved comparator reads "not started" | 1.33 V (fs_hot) to 1.53 V (sf_cold), 1.62 V in the brown-out recovery at ff_hot | the bias kick pulled PBIAS 0.4 V below its final level, and the first stage woke 15 us after the bias because one NBIAS unit charged its tail diode's gates |
| 2 | attempt 1 with a weaker bias kick (W=0.42 L=4), the tail family at L=2 and a kick on PTAIL, a ramp three times slower, and 7 to 12 early units tried | 10 early units: 1.290 to 1.386 V. 11 early units: 1.286 to 1.445 V. 8 and 7 early units: up to 1.60 V | with fewer early units than the core draws the loop lost its driver and overshot when the late units joined; with more, VREF rose under a first stage that had wound D2 down |
| 3 | attempt 2 with 11 early units, D2 pulled high while the kick runs, and a PMOS ramp capacitor that is small until the switch's threshold | 1.262 to 1.291 V in the trial deck | the first stage winds D2 down while VREF rises from the early units, so VREF overshoots by about 40 mV on the nominal sample and by up to 95 mV on a mismatch sample |

Attempt 3 meets every peak row on the nominal sample. Its sign-off figures at the corners run so far:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| top, nominal sample | 1.2691 V | 1.2621 V | 1.2697 V |
| top, highest of 30 samples | 1.3169 V (sample 23) | 1.3054 V | 1.3250 V |
| enable | 1.2867 V | | |
| start-up cases | 1.2954 V | 1.2873 V | |
| hold | 1.2954 V | | |

The row startup_peak_samples therefore stays unmet after three attempts, with 1.325 V as its best figure, and is listed in `signoff/pending`. The rest of the overshoot is windup of D2. While VREF rises from the early units the first stage sees a large error and pulls D2 below the level at which the driver conducts, and D2 climbs back only at the rate that the Miller capacitor and the 30 pF of driver gates allow. A clamp that holds D2 near the driver's threshold until the late units have joined would remove it, but it must leak nothing into D2 once started (1 nA there is 0.01 mV of offset). A lift of D2 from one bias unit while the ramp is high was tried and left the reference stopped at fs_hot, so it is not in the design.
