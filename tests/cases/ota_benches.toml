# The OTA benches around the ideal amplifier of ota_ideal.spice, for tests/test_benches.py.
kind = "analog"
kit = "sky130"

[library]
cells = ["ota"]
layout = ""
schematic = "tests/cases/ota_ideal.spice"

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
name = "op"
deck = "benches/ota/op.sp"

[[bench]]
name = "ac"
deck = "benches/ota/ac.sp"
may_fail = ["ugf_hz", "phase_at_ugf", "pm_deg"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60

[[spec]]
name = "gain_rails"
figure = "ac.gain_db"
min = 40
at = {vicm = [0.0, 0.6]}

[[spec]]
name = "idd"
figure = "op.idd_a"
max = 8e-07
