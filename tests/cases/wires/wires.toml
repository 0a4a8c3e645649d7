# Test cells of tests/test_wires.py, drawn by tests/cases/wires/strip.tcl into $folder
kind = "analog"
kit = "sky130"
name = "wires-$tag"

[vars]
folder = "build/wires_test"
tag = "test"

[library]
cells = ["wires_output", "wires_rail"]
layout = "$folder/{cell}.gds"
schematic = "tests/cases/wires/{cell}.spice"
parasitics = "rc"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
