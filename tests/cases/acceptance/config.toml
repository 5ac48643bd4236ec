include = ["tests/cases/acceptance/limits.toml"]
name = "amp-full"

[library]
layout = ""
schematic = "amp.spice"

[[bench]]
name = "ac"
deck = "ac.sp"
