# The cascode bench around the stand-ins of cascode_ideal.spice, for
# tests/test_primitive_benches.py. -D stand_in=tests/cases/cascode_kit.spice runs it on the
# kit devices in the form of the library's netlist. The row copies the locked cascode_rout row.
kind = "analog"
kit = "sky130"

[vars]
stand_in = "tests/cases/cascode_ideal.spice"

[library]
cells = ["cascode_s", "cascode_m", "cascode_l"]
layout = ""
schematic = "$stand_in"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 0.6
temp = 27

[[corner]]
name = "ss_m20"
process = "ss"
vdd = 0.6
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_85"
process = "ff"
vdd = 0.6
temp = 85
res = "low"
cap = "low"

[[bench]]
name = "cascode"
deck = "benches/primitives/cascode.sp"

[[spec]]
name = "cascode_rout"
figure = "cascode.rout_ratio"
unit = "x"
stretch = true
