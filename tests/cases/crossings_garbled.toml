[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[spec]]
name = "pfd_reset_min"
figure = "pfd.reset_ps"
corners = [
    "tt",
]
min = 120
