[[spec]]
name = "pfd_reset_min"
figure = "pfd.reset_ps"
min = "120"
