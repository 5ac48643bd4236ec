# The R-C bench around the stand-ins of rc_comp_errors.spice, for
# tests/test_primitive_benches.py. -D stand_in=tests/cases/rc_comp_kit.spice runs it on the
# kit devices in the form of the library's netlist. The rows copy the locked rc_r and rc_c rows.
kind = "analog"
kit = "sky130"

[vars]
stand_in = "tests/cases/rc_comp_errors.spice"

[library]
cells = ["rc_comp_s", "rc_comp_m", "rc_comp_l"]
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
name = "rc"
deck = "benches/primitives/rc.sp"

[[spec]]
name = "rc_r"
figure = "rc.r_error_pct"
min = -5.0
max = 5.0
unit = "%"

[[spec]]
name = "rc_c"
figure = "rc.c_error_pct"
min = -5.0
max = 5.0
unit = "%"
