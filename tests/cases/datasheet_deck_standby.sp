standby current with the whole IP
.include build/netlist/hulver_pll.spice
vsupply vdd 0 {vdd}
xdut vdd 0 en ref band1 band0 lo_p lo_n hulver_pll
xload_p lo_p 0 cap_cmim w=5.8u l=5.8u
.end
