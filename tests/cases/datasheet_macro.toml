# Flat extracted macro at two corners
kind = "analog"
kit = "sky130"

[library]
cells = ["eggref"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "macro"
deck = "bench/macro.sp"

[[spec]]
name = "macro_vref"
figure = "macro.vref"
unit = "V"
min = 1.17
max = 1.27
cell = "eggref"
