* filter precharge after a cold supply
* node levels are means over 130 to 140 ns, since vtune carries the tank's ripple at twice the carrier
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_source en 50
vband1 band1_source 0 {vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 0
rband0 band0_source band0 1k
xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xvco vdd 0 lo_p lo_n vtune band1 band0 ivco start vco_core
xcoil lo_p lo_n vdd coil
xwire_p lo_p 0 cparasitic C=100f
xwire_n lo_n 0 cparasitic C=100f
xpre vdd 0 lo_p lo_n start idiv div_p div_n prescaler
xconv vdd 0 div_p div_n iconv clk cml2cmos
* pfd held idle by start, as in the top level, from 1 kohm
vstart start_source 0 0
rstart start_source start 1k
vup up_source 0 0
rup up_source up 1k
vupb upb_source 0 {vdd}
rupb upb_source upb 1k
vdn dn_source 0 0
rdn dn_source dn 1k
vdnb dnb_source 0 {vdd}
rdnb dnb_source dnb 1k
xcp vdd 0 up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
* the supply steps on at 0 with every node at 0 V but the filter and vpre,
* which the standby source has charged only this far; en rises 10 ns later.
* uic gives every latch and floating node this defined start, because the
* en-low operating point with the filter held below vpre did not converge at
* the slow corners
.ic v(vcp)=0.1 v(vc2)=0.1 v(vtune)=0.1 v(vpre)=0.1
.tran 100p 150n 0 100p uic
.control
set num_threads=1
run
meas tran supply_v find v(vdd) at=140n
let target = supply_v - 0.6
meas tran vpre_v avg v(vpre) from=130n to=140n
meas tran vcp_v avg v(vcp) from=130n to=140n
meas tran vc2_v avg v(vc2) from=130n to=140n
meas tran vtune_v avg v(vtune) from=130n to=140n
let worst = max(max(abs(vcp_v - target), abs(vc2_v - target)), abs(vtune_v - target)) * 1e3
echo "start_error_mv = $&worst"
.endc
.end
