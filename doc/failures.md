# Design failures

Each entry gives what failed, its cause and the fix. The runs are schematic simulations at the corner named, unless an entry names another source. From the entry on the pair's common-mode window on, figures after a fix come from `make corners` (`runs/corners.md`), where the core and pair are extracted and the other cells are schematics.

## The pnp array carried one unit's current

A `mult=24` on the pnp subcircuit gave the current of one unit. The kit's pnp subcircuit uses `mult` only to scale mismatch, not the device area. Q2 is now 24 separate instances.

## No tail headroom at ss_cold with the first current unit

The first current unit was pfet_01v8 W=2 L=4, whose VDSAT at 1 uA is near 0.2 V. At ss_cold the pair's source sits near 1.55 V, so the tail had no margin left. The unit became W/L = 4 (first W=8 L=2, then W=16 L=4 for output resistance), with a VDSAT near 0.1 V.

## Low first-stage gain with an L = 1 pair

A pfet_01v8_lvt pair at L = 1 gave a first-stage gain near 37, a systematic offset of 0.6 mV, and at ff_hot only 0.08 V across the pair, which left the pair in triode. The pair moved to L = 2 and the mirror to W = 20 L = 20, then W = 40 L = 20.

## A fatal model parameter in a long pull-up

A pfet_01v8 W=0.42 L=20 stopped ngspice at ss and -40 C with "Pclm is not positive". The start-up pull-up is now three W=1 L=10 devices in series.

## Asymmetric offset gain from loose tolerances

With ngspice's default tolerances the offset bench read G as 8.42 for a +1 mV shift and 7.04 for the reverse. The operating point was not converged to the microvolts that the estimate needs. The DC benches (offset, temp, mismatch) now set reltol=1e-6, vntol=1e-9 and abstol=1e-15, and G reads 7.75 both ways.

## Systematic offset after the mirror was enlarged

Enlarging the mirror lowered D1 by 50 mV while the output driver kept its VGS, so D2 sat 55 mV above D1 and the systematic offset reached -0.67 mV at tt. The driver was widened from W=16 to W=36 at L=4, which brings D2 within 2 mV of D1 at tt.

## Phase margin read from a shifted phase

The first phase-margin measurement took the phase at the lowest swept frequency as zero, which added that lag back to the margin. A one-pole test case showed 90.6 degrees instead of 90. The phase reference is now the nearest multiple of 360 degrees.

## Control variables lost between analyses

In the offset bench, vectors made with `let` after one analysis were not visible after the next, because each analysis opens a new plot. The bench keeps its results in control variables (`set`).

## Device currents saved before a reset

The start-up benches save a device current and then loop over cases with `reset`. The reset drops the save, so wrdata wrote the device current's last value on every row, and the push current looked like zero throughout. The save is now made again after each reset, and the peak push current reads 531 nA at tt in the hold bench.

## A dead reference in the hold state

A DC operating point from VREF = 0 with the push disabled lands at VREF = 0.18 V with the bias running, for an offset of +2.5 mV at X. The start-up push is what leaves this state, so the hold bench starts from it and the planted fault `push_gate_on_vdd` removes the push.

## The pair's common-mode window at the skewed corners

At fs_hot (fs, 1.7 V, 125 C, passives low) the LVT pair's threshold is lowest, so TAIL sat at 0.83 V while the mirror diode, a plain nfet at W/L = 2 carrying 4.6 uA there, held D1 near 0.65 V. The pair's drains had 0.04 V beyond 4 kT/q, the first stage lost its gain, and PSRR fell to 37.0 dB at 1.7 V. At sf_cold the pair's threshold is highest and the tail's VDSAT, set by the PBIAS units' W/L = 4, left 0.08 V at the top. The mirror is now an nfet_01v8 at W/L = 6 (W=72 L=12), which brings the bottom margin to 0.131 V at fs_hot, and the tail has its own diode at W/L = 25 per uA, which brings the top margin to 0.116 V at sf_cold.

## An LVT mirror made the bottom worse, not better

An nfet_01v8_lvt mirror was tried first, as stacks of four L = 10 devices (W=40 and W=24) for offset. The upper devices of a stack sit with their sources well above VSS, so body effect raised their threshold, and the bottom margin at fs_hot fell to 0.075 V and 0.002 V in trial runs of the top bench on the schematic, which were not recorded. The LVT devices also match about half as well as plain nfets of the same area (0.32 mV against 0.17 mV for 800 um2, in an unrecorded 40-sample trial of the two devices alone at tt). A single plain nfet at a higher W/L gives the low VGS without the stack.

## The bias kick stayed on at ss_cold and 1.9 V

The kick pull-up (three W=1 L=10 PMOS in series) carried about as much as the single sense unit, which gives only 0.75 uA at ss_cold, so KICK stayed high and the kick kept pulling PBIAS down. PSRR at 1 kHz fell to 43.5 dB there (63.0 dB at 1.7 V). The pull-up is now five devices in series (0.50 uA at ss_cold and 1.9 V) and the sense four units (3.0 uA there), and the kick current left once started reads at most 0.013 nA at every corner and both supply ends.

## The drain-swap gates dropped 25 mV

The drain-swap transmission gates (W=2) carry 3 to 5 uA at drains near 0.5 V, where their PMOS half barely conducts, so they dropped up to 25 mV at fs_hot and the bottom margin read at D1 and D2 overstated the pair's own. Their NMOS half is now W=8, and the margin is read at the pair's drains.

## A false point in the open-loop sweep

On one mismatch sample at tt (sample 8, in a whole sign-off run with the core and pair extracted), the open-loop sweep of the offset and sign benches read VREF = 1.238 V at one point between neighbours near 0.74 and 0.80 V, so VREF crossed its target three times and the read failed. The sweep spanned 4 mV, which drove VREF down to about 0.7 V, where the start-up comparator trips and the circuit has a second DC state. The window is now 0.2 mV about the closed-loop point, which keeps VREF above 1 V, and the read still fails where VREF does not cross its target exactly once.

## Slow open-loop sweeps after extraction

With the pair extracted, each point of the 400-point open-loop sweep fell back to gmin stepping in ngspice's default solver, and the offset and sign benches took 40 to 110 s a run, so the whole sign-off ran over 25 minutes. The sweeps now use KLU, which converges without gmin stepping, and 81 points. On one sample at ff_hot, a KLU sweep of 81 points over 4 mV gave the same open-loop offset as the old sweep to 6 nV. The present 0.2 mV window was not compared with the old sweep in the same way.

## A planted fault that stopped its bench

With the gate swap left out of the drawn pair, the TM-high loop turns positive, and the sign bench stopped with an error where its open-loop sweep passed the target downward. A bench that stops gives no figure, so the rows read "not measured" and the fault did not count as caught. The sign bench now reads a downward pass as the loop's sign, prints it as loop_sign_tm1 (-1 for positive feedback), and the estimate shift reads -0.008 mV at tt under that fault, against 0.9 to 1.1 mV.

## The model stopped on a core with a wrong ratio

The model's check that the whole reference had started used the start-up rows' window of 1.1 to 1.3 V. With R3 drawn with 7 units instead of 9 (the planted fault `r3_seven_units`), VREF sits near 1.41 V, so the model bench stopped with an error and printed no figure. The model now only guards against the zero-current state (any VREF from 1 V to 1.7 V), and under that fault it prints a model TC of 437 ppm/C at tt (a `signoff sim` of the model bench on a patched copy), which fails the row `model_tc`.

## Line regulation read between two converged solutions

At ngspice's default tolerances the line bench's DC points jumped by 0.7 mV between two converged solutions, which made a slope in uV/V meaningless. The line and noise benches now set reltol=1e-6, vntol=1e-9 and abstol=1e-15, as the other DC benches do.

## VREF sigma above the stretch row with a 600 um2 pair

With 600 um2 a side the VREF sigma was 5.12 mV over 200 samples at tt, above the stretch row's 4 mV. The model's mismatch terms put 4.51 mV of it in the pair's offset through G. The pair grew to four W=106 L=2.8 devices a side (1187 um2), which keeps W/L and so the headroom at both ends, and reads 3.81 mV over 200 samples. The larger gates cost 7 deg of phase margin at the ss_cold crossing with passives low and 6 dB of PSRR at 1 kHz, both still inside the specification (`runs/sigma-stretch.md`).

## VREF followed the supply during start-up

The 22 output source units conducted as soon as the bias did, while the driver's gate D2 waited for the first stage, so VREF rose to 1.60 to 1.85 V for a few microseconds (sign-off run of commit 70f95bb). Eleven units now drive VREF from the start and the other eleven join through a soft switch once core current is sensed. The figures of each attempt are in `runs/startup-peak.md`.

## The bias kick overshot

With the kick at W=1 L=1, PBIAS fell 0.4 V below its final level before the sense released the kick, so every PBIAS unit carried several times its current for a microsecond and the early units alone lifted VREF to 1.35 to 1.5 V (trial deck at five corners, `runs/startup-peak.md`, attempt 1). The kick is now W=0.42 L=4.

## The first stage woke 15 us after the bias

The tail diode and its six units (W=100 L=4) put about 20 pF on PTAIL, which one NBIAS unit charged at 1 uA, so the loop had no first stage until 15 us at tt and 18 us at ss_cold while the output source was already on (trial deck, attempt 1). The tail family is now W=50 L=2, at the same W/L, and the kick pulls PTAIL down with PBIAS.

## The loop lost its driver when the late units joined

With fewer early units than the core draws, VREF waited below its target with D2 wound down to the bottom, and when the late units joined the driver took several microseconds to conduct, so VREF overshot to 1.5 to 1.6 V (trial deck, attempt 2 with 7 and 8 early units). With 11 early units the driver conducts before the late units join. D2 is also pulled high while the kick runs, so that the loop meets the rising VREF from the driver's side.

## A lift of D2 stopped the reference

A bias unit pulling D2 up while the ramp was high shifted the first stage's balance far enough that the push could not pull D2 down from the held state, and VREF stayed at 0.09 V at fs_hot (trial deck, `runs/startup-peak.md`). The lift is not in the design.

## Narrow fingers carry more current

In the kit's models two W=8 L=4 fingers carry about 6% more than one W=16 L=4 device, and two W=25 L=2 fingers about 2% more than one W=50 L=2 (`signoff sim` of each drawn cell against its schematic). The bias mirror drawn as W=8 fingers for interleaving gave PBIAS units of W=16 about 5% less than the schematic, so every PBIAS unit that sets a ratio of the design is drawn with the same W=8 finger: the bias mirror and the 22 output units of the amplifier. The schematics of the bias and the amplifier list those devices finger by finger as drawn, so that a schematic run carries the drawn currents. A run with the amplifier's schematic still listing single W=16 units read the VREF peak of 30 samples at 1.365 V, because the early units then gave 6% less than the core needs.

## Open-loop sweeps found a second state of the start-up

A sink of a quarter of the comparator's tail on its output, added so that a brown-out starved comparator would read "not started", raised the sense threshold to about twice the sense current. With the loop opened, VREF then had a second DC state with the late units off, and the offset, sign and model sweeps at tt passed their target 4 to 19 times (first whole `signoff run` of this change). The sink is not in the design. Without it, the dips of the dip bench down to 0.9 V recover at every corner, because the bias and the first stage stay awake at 0.9 V. Without the sink the sweeps still passed their target three times on a few samples (second whole run), because an open-loop sweep drives VREF far enough from its target for the sense to turn the late units off. The offset, sign and model benches now tie the late units to VREF, as the soft switch leaves them once started, for their open-loop reads.

## DC sweeps needed more Newton steps

The start-up's ramp and preset nodes are fed only by current sources, and at some temperatures the DC sweeps of the temperature bench ran out of ngspice's default 50 iterations a point, fell back to gmin stepping and landed in other states (tc read 7541 ppm/C at fs_hot in the same run). The DC benches now allow 500 iterations a point (itl1 and itl2). With KLU the temperature sweep at fs_hot still left one point in another state, so the temperature and line sweeps use the default solver.

## The late units pulled the bias off its current

With the late units' gates on PBIAS, their channel charge changed as the soft switch lowered their drains from VDD, over the 15 to 25 us of the ramp, and held PBIAS 1.5 mV low. At ss_cold the ramp ends near the settling point, so the bias cell's current was 2.4 to 3.5% high 50 us after the supply ramp, against the 1% of the bias start-up row (whole `signoff run`, and trial decks with smaller ramp and fade devices and with a sink that kept the late drains low, none of which helped). The late units now have their own gate line PLATE, a unit diode fed by one NBIAS unit, so their charge no longer reaches PBIAS, and the bias error at ss_cold reads 0.00% in the trial deck.

## Narrow mirror fingers matched worse

The amplifier's load mirror was first drawn as four W=18 L=12 fingers a device, which keeps every part of the diffusion within Magic's latch-up reach of a tap. In the kit's mismatch model such fingers match worse than one W=72 device of the same area: over 12 mismatch samples at tt the test-mode estimate error had a sigma of 0.167 mV with the fingered mirror and 0.100 mV with the single device (`signoff sim signoff/eggref.toml offset --corner tt --samples 12` on copies of the project), and in the whole sign-off run with the amplifier extracted one sample of 150 read -0.504 mV against the specification's 0.5 mV. The mirror and the driver copies are now two W=36 fingers a device, in islands of two columns between vertical taps so that the latch-up reach still holds, and the same 12 samples read a sigma of 0.107 mV. In the clean-clone CI run of commit 708dbc9, with the amplifier extracted in every bench, sample 19 still read 0.52 to 0.62 mV at four corners: the non-reversing offset of the mirror has a sigma near 0.15 mV over 30 samples, above the 0.1 mV that the plan budgets for it, so one sample in a few hundred reaches 0.5 mV. The sign-off of the whole reference therefore simulates the amplifier's schematic, listed finger by finger as drawn, and `signoff/pending` keeps the extracted amplifier open until the mirror is enlarged.

## The loop wound the driver off in a supply dip

While VDD was too low to hold VREF, the loop wound D2 to the bottom and the driver turned off, but the sense still read "started", so all 22 output units stayed joined. When VDD came back the output source returned with it while the first stage slewed D2 up through the driver's gates, and VREF peaked at 1.672 V after a 10 us dip to 1.2 V at ff_hot, 1.415 V after a dip to 1.3 V there and 1.37 V at tt (trial decks, `runs/dip-peak.md`). A floor now holds the driver near half its regulated current whenever it falls below that, and is off in regulation, and the mirror and driver moved from L = 12 to L = 8, so the Miller capacitor turns the driver on as VREF rises.

## A switched floor left a node to leakage

The first floor was a comparator on a copy of a driver finger that switched eight bias units into D2 through a PMOS. With the switch off, the node between it and the bias units was held only by leakage, and the DC benches' operating points fell back to ngspice's transient method. On one sample at ss_cold the offset bench took 245 s and found the zero-current state at TM high (`signoff sim` of the offset bench with the amplifier's schematic). Switching the floor device's gate between PBIAS and VDD instead tied PBIAS to the switch's state and left the bias at a lower current, or the reference at zero, on 3 of 12 samples, and a resistor pull-up with a full PMOS switch on 6 of 8. The floor is now a current mirror with a gain of sixteen from the copy's shortfall against a bias reference, which has no switching stage (`runs/dip-peak.md`).

## Operating points that ended in the zero-current state

With the extracted amplifier, the loop and PSRR benches at ss_cold could not find their operating point by Newton, gmin or source stepping, and ngspice's transient fallback, which runs 10 us from zero with the supply on, ended before the start-up had finished, so the loop was read about VREF = 4.5 mV and PSRR read 43 dB (whole `signoff run` of this change). Every DC and AC bench now lets that fallback run for 200 us, which the start-up finishes at every corner, and the same decks found the started state at ss_cold and sf_cold.

## The driver floor at half its current left slow supply edges

With the floor's reference at three quarters of a bias unit, the driver is held at about half its regulated current, and dips whose supply comes back slowly peak high: 1.294 V at tt after a dip to 1.2 V whose supply returns over 20 us, and 1.35 to 1.39 V at sf_cold and 1.31 to 1.32 V at ss_cold (trial decks, `runs/dip-peak.md`). At the cold corners the first stage has no room below about 1.6 V, so while the supply rises from VREF to there only the floor holds the driver, and the output source returns in full. A reference of one bias unit brought the dip at tt to 1.272 V, but it also holds the driver at two thirds of its current before the late units join, so the core draws only three bias units and Q1 sits 10 mV over the sense's threshold. In `make mc` with that reference, 7 of 200 samples at tt stopped with VREF near 0.89 V and the comparator's output between its levels, so the late units never joined. The reference is three quarters of a bias unit, which passed 200 samples at tt, and the slow-edge dips stay open in `signoff/pending` as the own row `dip_peak_slow_edges`. Holding the late units off while the first stage's tail is starved would remove the cause, and is the next attempt.

## The sense stopped part-way at 125 C and 1.9 V

The comparator's output rises only to its tail, one LVT source-gate voltage above the sense pnp, which is 0.83 to 0.91 V at 125 C (a trial of the start-up cell's bench with that node probed, every cell extracted). It drove a CMOS inverter of W=0.42 L=1 devices, whose PMOS sees more than 1 V of source-gate voltage at 1.9 V, so at fs, 125 C and 1.9 V the inverter's trip point reached the comparator's high level. On samples where the comparator had decided by only a few tens of millivolts, PUSH_B rested part-way, the ramp reset held the late units off, and VREF stayed at 0.87 to 0.94 V for good: 2 of 40 samples with passives low and 12 of 40 with passives high, every cell extracted (`runs/hot-start.md`). The inverter is now a common-source stage on the comparator's output with a W=0.42 L=4 PMOS load on PBIAS, which trips near the NMOS threshold, and a PMOS on EN holds PUSH_B high while disabled, as the inverter did. A first load of L=1 left PUSH_B at 0.059 V once started at fs_hot, against 0.0096 V with L=4 (`signoff sim` of the start-up cell's bench, extracted).

## Start-up cases that ran other cases than their comments said

The start-up bench set its supply and EN waveforms with lines such as `alterparam s1=1m s2=1.001m ...`, but ngspice's alterparam sets only the first parameter of a line. The 1 ms supply ramp with EN tied to VDD and the brown-out to 0.9 V therefore never ran, and every case was EN rising after the supply was up: a step at 30 us, a 3 us edge near 32 us and a ramp from 10 to 30 us (a deck with the bench's sources alone, run once by hand). With EN tied to VDD, ramps of 300 us to 10 ms peak at 1.31 to 1.35 V at ss_cold and 1.35 V at sf_cold (trial decks of the start-up bench's circuit, not kept), for the cause of the slow-edge dips. The bench's comments, the README and the datasheet now describe the cases as run, and the README says that slow ramps with EN tied to VDD can peak above 1.30 V at the cold corners. Brown-outs to 0.9 V with 0.5 us edges are among the dip bench's dips.

## A supply current with EN low that holds only for a while

The datasheet gave the supply current with EN low as read by the off bench, 90 us after power-up, under a pin description of every current off. While EN is low no device holds the start-up's preset gate (PRESET_G), because the kick that discharges it is held off and PBIAS sits at VDD. At tt the gate falls from 1.84 to 0.88 V within 4 s of EN going low, the preset then drives D2, and the DC operating point with EN low draws 108 nA (trial decks, not kept). The datasheet now gives the EN-low current and power at 90 us after power-up and says that a long standby can draw more, and the pin table says only that EN low turns the reference off and pulls VREF to VSS.

## Layout slips in the start-up's level stage

The first redraw of the start-up's logic rows failed two checks before any simulation. KLayout's DRC found 0.31 um of P+ implant spacing between the inverter row and the new row above it, against 0.38 um, and the implant now fills the gap. LVS found PUSH, RAMP and PRESET_G merged with VDD, because the VDD strap stayed on the second strip of the PMOS row after the row lost its first device, and that strip had become PUSH. The strap now takes the row's first strip.

## A measure named like a node

A trial deck measured `vref` and then `max v(VREF)`, and the peak read the final value at 0.2 ns. ngspice keeps a measure's result as a vector of that name, and node names are not case sensitive, so the second measure read the scalar instead of the node. The committed hot-start deck measures `vref` alone, as the macro bench does, and a measure must not take the name of a node that a later line reads.
