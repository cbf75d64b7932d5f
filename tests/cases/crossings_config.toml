include = "crossings_limits.toml"

[library]
cells = ["pfd", "vco_core"]
schematic = "build/netlist/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "lock"
command = "tclsh scripts/lock.tcl"
cell = ["pfd", "vco_core"]
minutes = 60

[[bench]]
name = "tune"
command = "tclsh scripts/tune.tcl"
cell = ["vco_core"]

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "cp"
deck = "benches/cp.sp"
post = "tclsh scripts/cp_mismatch.tcl"

# rows of the project's own
[[spec]]
name = "pfd_reset_min"
figure = "pfd.reset_ps"
min = 120
unit = "ps"
about = "pulse width when \"ref\" and fb arrive together"

[[spec]]
name = "pfd_reset_max"
figure = "pfd.reset_ps"
max = 600
unit = "ps"
