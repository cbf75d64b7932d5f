kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "lock"
figure = "lock.freq_error_ppm"
max = 200
unit = "ppm"
about = "mean output frequency over 1.5 to 2.0 us against 916.0 MHz"

[[spec]]
name = "tuning_range"
figure = "tune.cover_margin_mhz"
min = 0
unit = "MHz"
about = "every frequency from 890 to 945 MHz lies inside some band's range, by at least this margin"

[[spec]]
name = "reference_spur"
figure = "lock.spur_dbc"
max = -50
unit = "dBc"
about = "reference spur while locked"
stretch = true

[[spec]]
name = "cp_mismatch"
figure = "cp.mismatch_pct"
max = 5
unit = "%"
about = "up and down current mismatch, |Iup - Idn| over their mean"
corners = ["tt", "slow", "fast"]
reason = "mismatch at every corner"
samples = 2

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
about = "loop phase margin from the model"

[[spec]]
name = "model_agreement"
figure = "model_lock.lock_error_pct"
max = 15
unit = "%"
about = "lock time of the loop model against the whole loop on transistors"
corners = ["tt"]
reason = "model and transistors at typical"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "self-checking bench of the counter around the loop model"
corners = ["tt"]
reason = "logic has no analog corner"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
about = "reset test in Icarus: outputs that are unknown after reset"
corners = ["tt"]
reason = "logic has no analog corner"

[[spec]]
name = "flow_routed"
figure = "flow.route_violations"
max = 0
about = "violations after detailed route"
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack"
corners = ["tt"]
reason = "the flow times its own corners"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "worst hold slack"
corners = ["tt"]
reason = "the flow times its own corners"
