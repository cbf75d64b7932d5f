include = "signoff/vco_core.limits.toml"

[library]
cells = ["vco_core"]
layout = "build/layout/{cell}.gds"
extracted = "build/pex/{cell}.spice"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "vco_startup"
deck = "benches/vco_startup.sp"
