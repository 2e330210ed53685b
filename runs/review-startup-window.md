# Start-up error on a reference that never started

This run checks the case that a settling error, taken against the run's own final value, reads near 0% on a reference that never starts.

## Run

`signoff sim signoff/eggref.toml hold --corner tt`, on the schematic, with `tests/faults/push_gate_on_vdd.patch` applied to a working copy (the start-up push switch never turns on). The hold bench releases the loop from zero current, with VREF and X held at 0 V and the output driver's gate at VDD in the operating point. The figures were computed from the bench's wrdata files with `eggref.measure`.

| Case (TM, offset at X) | Final VREF | Error against own final, at 50 us | start_error_pct |
|---|---|---|---|
| TM=0, +2.5 mV | 0.1816 V | 2.6e-6 % | 100 % |
| TM=0, -2.5 mV | 1.2508 V | 1.5e-7 % | 1.5e-7 % |
| TM=1, +2.5 mV | 0.1816 V | 2.7e-6 % | 100 % |
| TM=1, -2.5 mV | 1.2508 V | 1.4e-7 % | 1.4e-7 % |

The two dead cases read under 1% against their own final value, so that definition alone passes a dead reference. `start_error_pct` counts a final VREF outside 1.1 to 1.3 V as 100%, and the rows `startup_hold`, `startup_hold_started_low`, `startup_window`, `startup_cases`, `startup_samples` and `mismatch_started` use it or the window directly. The same patch is the planted fault `push_gate_on_vdd`, which must fail `startup_hold`.

Without the patch, the same bench at tt starts in all four cases (final VREF 1.2120 to 1.2508 V, worst error 3.9e-7 %), with a peak push current of 531 nA.
