pfd reset pulse
vsupply vdd 0 {vdd}
xpfd vdd 0 ref fb start up upb dn dnb pfd
xload_up up 0 cparasitic c=10f
.end
