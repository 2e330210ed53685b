# Drawn amplifier
kind = "analog"
kit = "sky130"

[library]
cells = ["eggref_amp"]
