# The mirror benches around the ideal stand-ins of mirror_ideal.spice, for
# tests/test_mirror_bench.py. The rows copy the locked mirror_ratio row, one for each bench.
kind = "analog"
kit = "sky130"

[vars]
stand_in = "tests/cases/mirror_ideal.spice"

[library]
cells = ["ratio_mirror_s", "ratio_mirror_m", "ratio_mirror_l", "ratio_mirror_pmos_m"]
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
name = "mirror"
deck = "benches/primitives/mirror.sp"

[[bench]]
name = "mirror_pmos"
deck = "benches/primitives/mirror_pmos.sp"

[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_error_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "mirror_pmos_ratio"
figure = "mirror_pmos.ratio_error_pct"
min = -2.0
max = 2.0
unit = "%"
