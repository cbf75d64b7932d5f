* top level
.subckt hulver_pll vdd vss en ref band1 band0 lo_p lo_n
xbias vdd vss en ivco idiv iconv icp iamp vpre bias
xvco vdd vss lo_p lo_n vtune band1 band0 ivco vco_core
.ends
