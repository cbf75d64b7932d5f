kind = "analog"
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

[[spec]]
name = "vco_startup"
figure = "vco_startup.startup_ns"
max = 140
unit = "ns"
cell = "vco_core"
about = "the extracted core from enable to 90% of its final amplitude"
