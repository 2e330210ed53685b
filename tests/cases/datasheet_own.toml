# Rows and benches of the project's own, beside the included limits
[library]
cells = ["eggref_core", "eggref_pair", "eggref_amp"]

[[bench]]
name = "hold"
deck = "bench/hold.sp"

[[spec]]
name = "startup_hold_peak"
figure = "hold.vref_peak"
unit = "V"
max = 1.3
