# Eggref

Eggref is a 1.2 V bandgap reference hard macro for the SKY130 process (sky130A PDK). It is an op-amp bandgap on vertical pnp devices, runs from 1.7 to 1.9 V over -40 to 125 C, and is held to 60 ppm/C untrimmed. A static test mode reverses the sign of the error amplifier's input offset, so that a tester can read that offset at VREF from two DC measurements.

## Block diagram

```
 VDD ──┬──────────────┬───────────────────────────┬──────────────┐
       │              │                           │              │
  ┌────┴─────┐  PBIAS ┌┴──────────────────────┐   │              │
  │  bias    ├───────►│  amp                  │ VREF ◄───────────┼──── VREF pin (10 pF)
  │  beta    │  NBIAS │  tail, NMOS mirror    ├───┤              │
  │  multip. ├───────►│  with TM drain swap,  │   │        ┌─────┴──────────┐
  └────▲─────┘        │  driver and its floor,│   │        │  core          │
       │ kick         │  Cc                   │   └───────►│  R1    R2      │
  ┌────┴─────┐        └──▲──▲──▲─────────▲────┘    X       │  │     │      │
  │ startup  │      TAIL │  │D1│D2       TM    ┌───────────┤  Q1    R3     │
  │          │ push X ┌──┴──┴──┴───────────┐   │     Y     │  1x    │      │
  └────▲─────┘───────►│  pair              │◄──┘   ┌───────┤       Q2 24x  │
       │              │  LVT pair, TM swap │◄──────┘       └────────────────┘
      EN              │  of gates, drains  │◄── TM
                      └────────────────────┘             VSS to every block
```

VREF = VBE2 + (1 + R2/R3)(VT ln 24 - VOS), where VOS is V(X) - V(Y) at which the amplifier balances. R1 = R2 = 55 and R3 = 9 units of a 2 um by 10 um res_high_po, so R2/R3 = 6.11 sets zero slope near 40 C. The amplifier is a two-stage Miller op-amp with a pfet_01v8_lvt input pair of 1187 um2 a side. Its NMOS mirror load runs at W/L = 6 (two W=24 L=8 fingers a device) for a low VGS at fs_hot, its second-stage driver is four copies of a mirror device so that D2 follows D1 at every corner, and its tail has its own low-density diode for room at the top of the input range at sf_cold. With TM high, transmission gates swap the pair's gates and its drains, and a second set swaps the mirror devices' drains between D1 and D2 while the mirror's gate line stays on D1. Each column of pair and mirror then changes sides together, so the loop keeps its polarity while the offset of the whole first stage changes sign.

A floor keeps the driver conducting when the loop saturates. A copy of one driver finger sinks against three quarters of a bias unit, and once the driver falls below about half its regulated current, as in a supply dip, the copy's shortfall returns to D2 through a current mirror sixteen times larger. In regulation the copy can carry twice the reference, so the floor passes only leakage into D2 (0.94 nA at ff_hot, 0.12 nA at tt, in a trial of the amplifier's schematic), which the test mode would otherwise read as offset.

## Start-up

The output source is split. Eleven units on PBIAS drive VREF from the moment the bias runs. The other eleven units have their own gate line (PLATE) and join through a PMOS switch in the start-up cell once the core current is sensed. The switch's gate (RAMP) is pulled down by a small NBIAS current into a PMOS capacitor, so the late current comes in over 15 to 25 us. A weak bias kick starts the bias and the first stage's tail together, and while it runs it also pulls D2 high. D2 is then released over several microseconds, so VREF rises only as fast as the driver lets go. The sense compares Q1 with a pnp unit at one bias unit, and a push of 0.5 uA into X releases the loop from the zero-current state. The comparator's output rises only as far as its tail, one LVT source-gate voltage above the sense pnp, which is 0.83 to 0.91 V at 125 C (a trial of the start-up cell's bench with that node probed, every cell extracted). It therefore drives a common-source stage with a small PBIAS load instead of an inverter, whose PMOS would hold its output part-way at 1.9 V. The stage trips near the NMOS threshold, so PUSH_B swings from rail to rail at every corner and both supply ends, and the start-up cell's own row `push_level_started` holds PUSH_B at 0.05 V or less once the core current is sensed.

While only the early units are joined, the driver's floor holds the driver near half its regulated current, so VREF waits below its target (0.97 to 0.99 V at tt from 20 to 30 us in the top bench of the `make corners` run, every cell extracted) with the core drawing about half its current, which the sense reads as started. As the late units join, VREF rises to its target and the loop takes over from the floor without overshoot. The floor does the same when a supply dip saturates the loop, so that the driver still conducts when the output source returns with the supply.

VREF therefore stays at or below 1.30 V while the reference starts from a 10 us supply ramp, from EN, and after supply dips with 0.5 us edges, brown-outs to 0.9 V among them, at the five corners. With EN tied to VDD, supply ramps of 300 us and longer can peak above 1.30 V at the cold corners, for the same cause as the slow-edge dips below. Own rows hold the peak at 1.30 V from the 10 us ramp (nominal, and 30 mismatch samples at tt and fs_hot), from EN, over the start-up cases (EN rising after the supply, in steps and as a 20 us ramp, at both TM levels and offset signs), from the held zero-current state, and over ten supply dips with 0.5 us edges (0.9 to 1.6 V, 10 and 100 us, both TM levels), at every corner. Dips whose supply returns over 5 to 20 us still peak above 1.30 V at the cold corners, where the first stage has no room below about 1.6 V and the floor alone holds the driver while the output source returns; their own row is open in `signoff/pending`. At the ss_cold crossing with passives low, `make corners` reads 1.304 V after a fast-edge dip too (`runs/corners.md`). The attempts that led to this design are in `runs/startup-peak.md` and `runs/dip-peak.md`.

The sense has the least margin at 125 C and the top of the supply range, so `signoff/hot_start.toml` starts the reference from the 10 us ramp over 40 mismatch samples at 125 C and 1.9 V, at fs with passives low and high and at ss with passives low, and holds the final VREF of every sample to 1.17 to 1.27 V. Its bench, `bench/hot_start.sp`, reads only that final VREF, with coarser time steps than the top bench, and finds the same samples stuck on the start-up without the level stage. `make hot` runs the same start at every process with passives low, typical and high, and records it in `runs/hot-start.md`: with every cell extracted, all 600 samples started, with final VREF from 1.2150 to 1.2385 V and peaks of 1.2474 V or less.

## Layout

Every cell is drawn by a short klayout.db script of its own in `layout/`, and the scripts share `layout/kit.py`, a small module of the kit's layers and shapes. `layout/eggref.py` places the five cells, wires them with straight metal and writes the macro's LEF. Each cell and the macro have a configuration of kind analog in `signoff/`, which checks DRC in KLayout and Magic, LVS with Magic and netgen, extracts capacitance and holds rows on that cell alone. `signoff/eggref.toml` simulates every cell extracted. Eggref has no synthesised logic (EN and TM are static pins buffered by transistor inverters), so it has no OpenROAD flow. The areas below are the area_um2 figures of `signoff run` on each configuration.

| Drawn cell | Script | Size | Picture |
|---|---|---|---|
| eggref_core | `layout/eggref_core.py` | 53.3 um by 184.1 um, 9804 um2 | `doc/eggref_core.png` |
| eggref_pair | `layout/eggref_pair.py` | 64.8 um by 78.4 um, 5079 um2 | `doc/eggref_pair.png` |
| eggref_amp | `layout/eggref_amp.py` | 190.4 um by 97.4 um, 18538 um2 | `doc/eggref_amp.png` |
| eggref_bias | `layout/eggref_bias.py` | 40.2 um by 30.7 um, 1232 um2 | `doc/eggref_bias.png` |
| eggref_startup | `layout/eggref_startup.py` | 90.0 um by 59.3 um, 5337 um2 | `doc/eggref_startup.png` |
| eggref (macro) | `layout/eggref.py` | 255.1 um by 184.1 um, 46949 um2 | `doc/eggref.png` |

The macro is 0.047 mm2, 12% over the 0.042 mm2 budget of its plan, because the start-up cell grew with its ramp and fade capacitors and the floor plan leaves channels between the cells. `signoff/pending` lists it.

## Views

| View | Where | Made by |
|---|---|---|
| GDS of the macro and of each cell | `build/layout/eggref.gds`, `build/layout/CELL.gds` | `make layout` |
| LEF abstract of the macro | `build/layout/eggref.lef` | `make layout` |
| Schematic netlist | `spice/eggref.spice` and one file a cell | hand-written |
| Flat extracted netlist of the macro | `build/extracted/eggref.spice` | `make extract` |
| Blackbox Verilog module | `views/eggref.v` | hand-written |
| xschem symbol | `views/eggref.sym` | hand-written |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | substrate, pnp collectors and bases |
| EN | input, static | high: reference on; low: reference off and VREF pulled to VSS |
| TM | input, static | high: offset test mode |
| VREF | output | 1.2 V, up to 10 pF, no DC load |

## Offset test mode

Read VREF with TM low and with TM high. The amplifier's input offset, as it acts with TM low, is

VOS = (VREF(TM=1) - VREF(TM=0)) / (2 G), with G = 7.75.

TM swaps the input pair's gates and drains and the load mirror's drains, so the estimate holds the offset of the whole first stage, pair and mirror. A positive VOS lowers VREF with TM low. What does not reverse with TM stays out of the estimate: the second stage's offset divided by the first stage's gain, the floor's leakage into D2 and the error of G. The offset bench prints the estimate's error against the open-loop offset on 30 mismatch samples at every corner, which the specification bounds at 0.5 mV and an own row at 0.05 mV of sigma.

G was measured on the first cut by the offset bench at tt on the schematic. The sign bench prints it at every corner as offset_gain, and reads 7.77 to 7.82 over the five corners with every cell extracted (clean-clone CI run of `runs/ci-level-stage.md`), within 0.9% of the constant. The mirror bench shifts the gates of one mirror device by 1 mV and prints how far the estimate follows the open-loop offset (`mirror_tracking`, 1 where the mirror's drains swap with TM, 0 where they do not).

## Results

Every figure below is from the sign-off run of `signoff/eggref.toml` in CI, `bash .ci/run` on a clean clone of commit 2246589 (`runs/ci-level-stage.md`), in which every cell is its extracted layout (capacitance only), unless its row names another configuration of the same run. The worst figure is given over the five corners of the specification. An "own" limit is the project's, beside the specification's.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.9 V | 125 C | low |
| fs_hot | fs (lower PMOS, higher NMOS threshold) | 1.7 V | 125 C | low |
| sf_cold | sf (higher PMOS, lower NMOS threshold) | 1.7 V | -40 C | low |

| Figure | Limit | Worst, five corners | Where |
|---|---|---|---|
| VREF | 1.17 to 1.27 V | 1.2248 to 1.2314 V | sf_cold, tt |
| Box temperature coefficient, -40 to 125 C | at most 60 ppm/C (stretch 30) | 22.0 ppm/C | ss_cold |
| VREF mismatch sigma, 30 samples | at most 7 mV (stretch 4) | 3.41 mV | tt, sigma of 30 samples |
| Test-mode estimate against open-loop offset, 30 samples a corner | within 0.5 mV | -0.112 mV | ff_hot sample 4 |
| Sigma of that estimate error, 30 samples a corner | at most 0.05 mV (own) | 0.033 mV | fs_hot |
| Estimate's shift over the open-loop offset's, +1 mV on one mirror device | 0.9 to 1.1 (own) | 1.014 to 1.024 | ss_cold, fs_hot |
| PSRR at 1 kHz, 1.7 and 1.9 V | at least 50 dB | 58.0 dB | ss_cold vdd=1.7 |
| Phase margin into 10 pF, TM low | at least 50 deg | 66.9 deg | fs_hot |
| Phase margin into 10 pF, TM high | at least 50 deg (own) | 66.9 deg | fs_hot |
| VREF error from final, 50 us after a 10 us ramp | at most 1% | 0.028 % | ss_cold |
| Bias current error from final, 50 us after a 10 us ramp | at most 1% | 0.069 % | tt |
| Supply current | at most 40 uA | 36.8 uA | tt |
| VREF peak, 10 us supply ramp | at most 1.30 V (own) | 1.239 V | tt |
| VREF peak, 10 us supply ramp, 30 samples at tt and at fs_hot | at most 1.30 V (own) | 1.250 V | tt sample 10 |
| VREF peak, EN rising | at most 1.30 V (own) | 1.239 V | tt |
| VREF peak, start-up cases (EN rising after the supply) | at most 1.30 V (own) | 1.259 V | tt |
| VREF peak, from the zero-current state | at most 1.30 V (own) | 1.259 V | tt |
| VREF peak, supply dips with 0.5 us edges | at most 1.30 V (own) | 1.271 V | ss_cold |
| VREF peak, supply dips returning over 5 and 20 us | at most 1.30 V (own) | 1.315 V, open | sf_cold |
| VREF error from final, 50 us after a dip | at most 1% (own) | 0.31 % | ss_cold |
| Worst settling error of the start-up cases (EN rising after the supply) | at most 1% (own) | 0.42 % | ss_cold |
| Pair margin at the top of the input range | at least 0.1 V (own) | 0.120 V | sf_cold |
| Pair margin at its drains, bottom of the input range | at least 0.1 V (own) | 0.128 V | fs_hot |
| Bias kick current once started, 1.7 and 1.9 V | at most 10 nA (own) | 0.0076 nA | ff_hot vdd=1.9 |
| PUSH_B once the core current is sensed, 1.7 and 1.9 V (`signoff/eggref_startup.toml`) | at most 0.05 V (own) | 0.0096 V | fs_hot vdd=1.7 |
| Final VREF after a 10 us ramp at 125 C and 1.9 V, 40 samples at each of fs_hot_1v9_rc_low, fs_hot_1v9_rc_high and ss_hot_1v9_rc_low (`signoff/hot_start.toml`) | 1.17 to 1.27 V (own) | 1.2179 to 1.2385 V | ss_hot_1v9_rc_low sample 10 |

The dips that return over 5 and 20 us are the one row that is not met: at sf_cold the first stage has no room below about 1.6 V, so while the supply rises the floor alone holds the driver, at half its current, and the output source returns in full (`runs/dip-peak.md`). `signoff/pending` keeps the row open with its figure, so that run ends SIGNOFF OPEN. `make corners` (`runs/corners.md`, every bench at the five corners and three crossings) meets every other row, and holds the start-up peaks at 1.259 V or less at all eight corners, but also misses the fast-edge dip row at the ss_cold crossing with passives low (1.3036 V). The flat extracted macro reads VREF of 1.2248 V at sf_cold to 1.2314 V at tt (`signoff run signoff/eggref_macro.toml` in the same CI run), and the drawn amplifier's own row reads a phase margin of 67.9 degrees at fs_hot.

The datasheet, `doc/datasheet.md`, gives the electrical characteristics over the five corners with line regulation, start-up times and peaks, supply current and power with EN high and low, noise and its contributors, PSRR against frequency, G at each corner and the drawn areas, and its curves. `make datasheet` writes it from the last sign-off runs and the records in `runs/`.

## Model

`eggref/model.py` computes VREF(T) = VBE2 + (1 + R2/R3) delta VBE - G VOS from block runs that its bench makes at the corner, with the cells as `signoff/eggref.toml` simulates them:

- the core alone, with VREF swept by a source at every temperature and read where V(X) = V(Y), for VBE1, VBE2, R2/R3, the branch current, the pnp units' beta and the core's own offset gain;
- the amplifier with its loop opened at the pair's inputs, for VOS and the open-loop gain, which lowers the core's offset gain to the G of the closed loop;
- the whole reference over the same temperatures, which the model is compared with.

Delta VBE is taken apart into VT ln 24, the base-current term VT ln((1 + 1/beta2)/(1 + 1/beta1)) and a residual, and the resistors' temperature coefficient is fitted from the string's drop. In the CI run of `runs/ci-level-stage.md` the model follows the transistors within 0.013 mV at tt (row model_vref). `make model` runs the bench at the five corners and records `runs/model.md`. In that run, with every cell extracted, the model follows the transistors within 0.035 mV at every corner (fs_hot), against the 2 mV of the specification at tt. Leaving out the VOS term gives up to 0.44 mV, and taking delta VBE as VT ln 24 gives 13 to 15 mV, because the residual is about 1 mV of delta VBE.

The same bench carries 200 copies of each matching element, at the corner's currents and with the kit's mismatch on, to a predicted VREF sigma. At tt it predicts 3.77 mV against the 3.93 mV of `make mc` (200 samples, `runs/mc.md`), 4% low. The load mirror (now L = 8) is 0.23 mV of it referred to the input, against 0.40 mV for the pair. The mirror's offset reverses with TM, so the model prints no estimate error: what is left (the second stage's offset over the first stage's gain, the floor's leakage into D2 and the error of G) has no term in it. `make mc` reads that error within -0.112 to 0.046 mV over 100 samples at ff_hot and at fs_hot, with a sigma of 0.025 and 0.032 mV. Before the mirror's drains were swapped, the model predicted 0.134 mV of sigma from the mirror alone against 0.139 mV recorded.

The output noise comes from a .noise analysis of the whole reference at tt (the noise bench, without KLU). It is 867 nV/rtHz at 1 kHz, 45.2 uV rms from 0.1 to 10 Hz and 135 uV rms from 10 Hz to 100 kHz (`make model`, `runs/model.md`). The res_high_po resistors make 7.8% of the noise power from 10 Hz to 100 kHz, which the own row `noise_resistors` holds above 1%. The kit's poly resistor model in ngspice has thermal noise only, so no resistor 1/f noise is in the low band. The noise bench of the CI run of `runs/ci-level-stage.md` also gives each contributor's share of the noise power at tt: the load mirror makes 46.2% at 1 kHz and 21.7% from 0.1 to 10 Hz, Q1 34.7% and 58.4%, the Q2 array 11.1% and 18.4%, the input pair 4.2% and 1.4%, the resistors 1.9% and under 0.01%, and the rest 1.9% and 0.1%. The mirror's share grew from 32% at 1 kHz when it moved from L = 12 to L = 8, for the driver's smaller gates. The datasheet tables them.

## Getting started

The project needs the `signoff` command, which judges the benches against the specification's limits, ngspice with the sky130A PDK under `$PDK_ROOT`, Magic and netgen for DRC, LVS and extraction, and the klayout Python module for the layout scripts. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything failing is on the pending list.

On a fresh machine, run the reference at 27 C and 1.8 V (this installs the packages first and draws the layout):

```
make setup typ
```

Run the tests, which are pytest on the measurement code, then `signoff run` on each configuration in `signoff/`, then `make datasheet` on that run:

```
make setup test
```

The other targets are run by hand and recorded in `runs/`.

| Target | What it does |
|---|---|
| `make layout` | draws the five cells and the macro into `build/layout/`, writes the macro's LEF there and the pictures into `doc/` |
| `make lvs` | DRC, LVS and extraction of every drawn cell and of the macro |
| `make extract` | the flat extracted netlist of the macro, `build/extracted/eggref.spice` |
| `make corners` | every bench at the five corners and at three crossings, recorded in `runs/corners.md` |
| `make hot` | the 10 us ramp start at 125 C and 1.9 V at every process with passives low, typical and high, 40 samples each, recorded in `runs/hot-start.md` |
| `make mc` | 200 mismatch samples of VREF at tt and 100 of the test-mode estimate at ff_hot and fs_hot, recorded in `runs/mc.md` and `doc/mc_histogram.png` |
| `make model` | the model bench at the five corners and the noise bench at tt, recorded in `runs/model.md`, `runs/model-curves.csv` and `runs/model-figures.csv` |
| `make datasheet` | `doc/datasheet.md` and its curves, from the last `signoff run` (run first where its report is missing) and the records in `runs/` |

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top cell `eggref.spice` |
| layout/ | one klayout.db script a drawn cell, the macro's script and the module of the kit's layers and shapes that they share |
| views/ | the blackbox Verilog module and the xschem symbol of the macro |
| bench/ | ngspice testbenches, one a file |
| eggref/ | measurement code that turns bench results into figures, the sign check, and the model with its mismatch terms |
| signoff/ | sign-off configurations (the whole reference, its power-up at 125 C and 1.9 V, and each drawn cell), the specification's limits and the pending list |
| corners/ | the configurations that `make corners` and `make hot` run, kept out of `signoff/` so that CI does not run them |
| scripts/ | set-up, and the scripts behind `make corners`, `make mc`, `make model` and `make datasheet` |
| tests/ | tests of the measurement and record code, test inputs and planted faults |
| doc/ | datasheet and its curves, design review, design failures and layout pictures |
| runs/ | recorded runs |
