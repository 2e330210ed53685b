# Design failures

Each entry gives what failed, its cause and the fix. The runs are schematic simulations at the corner named.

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
