# The test configuration with two rows at fewer corners: one judged at tt's
# own conditions, listed below the crossings table, and one a crossing of tt
# itself, which is not.
include = "crossings_config.toml"

[[spec]]
name = "pfd_typical"
figure = "pfd.reset_ps"
max = 100
unit = "ps"
corners = ["tt"]
reason = "judged at typical"

[[spec]]
name = "pfd_hot"
figure = "pfd.reset_ps"
max = 600
unit = "ps"
corners = ["tt"]
at = {temp = 85}
