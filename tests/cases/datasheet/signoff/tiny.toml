include = "signoff/tiny.limits.toml"

[library]
cells = ["opamp", "bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "opamp"
parasitics = "c"
extracted = "build/extracted/opamp_merged.spice"
