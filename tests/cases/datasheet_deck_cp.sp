pump mismatch
.include build/netlist/bias_probe.spice
xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre pump vc2
+ cp
.end
