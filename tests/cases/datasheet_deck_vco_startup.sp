vco start-up
xvco vdd 0 tank_p tank_n vtune band1 band0 ivco vco_core
.end
