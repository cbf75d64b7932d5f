include = "signoff/hulver.limits.toml"

[library]
cells = ["bias", "vco_core", "pfd", "cp"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "vco_core"
layout = "build/layout/vco_core.gds"
extracted = "build/pex/vco_core.spice"

[[bench]]
name = "lock"
command = "tclsh scripts/lock.tcl"
cell = ["bias", "vco_core", "pfd", "cp"]

[[bench]]
name = "tune"
command = "tclsh scripts/tune.tcl"
cell = ["vco_core", "bias"]

[[bench]]
name = "phase_noise"
command = "tclsh scripts/phase_noise.tcl"
cell = ["vco_core", "bias"]

[[bench]]
name = "loop"
command = "tclsh scripts/loop.tcl"
cell = ["vco_core", "cp", "bias"]

[[bench]]
name = "model_lock"
command = "tclsh scripts/model_lock.tcl"
cell = ["bias", "vco_core", "pfd", "cp"]

[[bench]]
name = "cp"
deck = "benches/cp.sp"

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "standby"
deck = "benches/standby.sp"

[[bench]]
name = "flow"
command = "tclsh scripts/flow.tcl"
no_corners = "the flow times its own corners"

[[bench]]
name = "logic"
command = "tclsh scripts/logic.tcl"
no_corners = "no analog corner"

# rows of the project's own
[[spec]]
name = "pfd_reset_min"
figure = "pfd.reset_ps"
min = 120
unit = "ps"
about = "pulse width when \"ref\" and fb arrive together"

[[spec]]
name = "standby_reference"
figure = "standby.ref_standby_ua"
max = 1
unit = "uA"
about = "rise of the standby current with the reference resting anywhere"

[[spec]]
name = "prescaler_slow_hot"
figure = "cp.wrong_half_periods"
max = 0
about = "wrong half periods at ss, 85 C and both ends of the supply"
corners = ["slow"]
reason = "a crossing kept as a row"
at = {vdd = [1.08, 1.32], temp = 85}
