kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
params = {vddio = 3.0, levels = [1, 2]}

[[spec]]
name = "lock"
figure = "lock.freq_error_ppm"
max = 200
unit = "ppm"

[[spec]]
name = "tuning_range"
figure = "tune.cover_margin_mhz"
min = 0
unit = "MHz"

[[spec]]
name = "phase_stretch"
figure = "tune.slope_min_mhz_per_v"
min = 1_000
stretch = true

[[spec]]
name = "cp_mismatch"
figure = "cp.mismatch_pct"
max = 5
unit = "%"
corners = ["tt", "fast"]
reason = "every corner"
samples = 20

[[spec]]
name = "icp_spread"
figure = "cp.icp_ua"
statistic = "sigma/mean"
max = 0.02
samples = 10
