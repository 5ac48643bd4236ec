kind = "analog"
kit = "sky130"

[library]
cells = ["amp"]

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

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "ugf"
figure = "ac.ugf_hz"
min = 5000
unit = "Hz"

[[spec]]
name = "idd"
figure = "op.idd_a"
max = 8e-07
unit = "A"

[[spec]]
name = "gain_rails"
figure = "ac.gain_db"
min = 40
unit = "dB"
at = {vicm = [0.0, 0.6]}

[[spec]]
name = "gain_mc"
figure = "ac.gain_db"
min = 60
unit = "dB"
samples = 3

[[spec]]
name = "offset"
figure = "offset.vos_v"
max = 0.01
unit = "V"
samples = 3
statistic = "3sigma"
stretch = true

[[spec]]
name = "ibulk"
figure = "ibulk.ibulk_max_a"
unit = "A"
stretch = true

[[spec]]
name = "area"
figure = "amp.area_um2"
max = 100000
unit = "um2"
stretch = true
