* hulver_pll: the synthesizer's top level, blocks only
.subckt hulver_pll vdd vss en ref band1 band0 lo_p lo_n
xbias vdd vss en ivco idiv iconv icp iamp vpre bias
xvco vdd vss lo_p lo_n vtune band1 band0 ivco vco_core
xcoil lo_p lo_n vdd coil
xpre vdd vss lo_p lo_n start idiv div_p div_n prescaler
xconv vdd vss div_p div_n iconv clk cml2cmos
xcount vdd vss en clk ref fb start counter
xpfd vdd vss ref fb start up upb dn dnb pfd
xcp vdd vss up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune vss loop_filter
.ends hulver_pll
