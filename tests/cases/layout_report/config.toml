include = ["tests/cases/acceptance/limits.toml"]
name = "amp"

[library]
layout = "build/gds/amp.gds"
schematic = "tests/cases/layout_report/amp.spice"

[[bench]]
name = "op"
deck = "op.sp"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "offset"
deck = "offset.sp"

[[bench]]
name = "ibulk"
deck = "ibulk.sp"
