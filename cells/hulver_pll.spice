* hulver_pll: the synthesizer's top level, blocks only
.subckt hulver_pll vdd vss en ref band1 band0 lo_p lo_n
xbias vdd vss en ivco idiv iconv icp iamp vpre bias
xvco vdd vss lo_p lo_n vtune band1 band0 ivco start vco_core
xcoil lo_p lo_n vdd coil
* wiring outside the drawn core, estimated: coil leads 30 fF, prescaler feed 20 fF and
* transmitter feed 50 fF a side
xwire_p lo_p vss cparasitic C=100f
xwire_n lo_n vss cparasitic C=100f
xpre vdd vss lo_p lo_n start idiv div_p div_n prescaler
xconv vdd vss div_p div_n iconv clk cml2cmos
xref vdd vss en ref ref_gated ref_input
xcount vdd vss en clk ref_gated fb start counter
xpfd vdd vss ref_gated fb start up upb dn dnb pfd
xcp vdd vss up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune vss loop_filter
.ends hulver_pll
