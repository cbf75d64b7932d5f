bias start-up with every biased cell and the loop filter

vsupply vdd 0 {vdd}

* enable from a cmos driver
ven en_source 0 pulse(0 {vdd} 20n 200p 200p 1 2)
ren en_source en 1k

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias

* ammeters on the bias lines
vm_vco ivco ivco_load 0
vm_div idiv idiv_load 0
vm_conv iconv iconv_load 0
vm_cp icp icp_load 0
vm_amp iamp iamp_load 0

* vco with its coil, band held mid-range
xvco vdd 0 tank_p tank_n vtune vdd 0 ivco_load 0 vco_core
xcoil tank_p tank_n vdd coil

* divider chain held in reset, as before the first ref edges
xprescaler vdd 0 tank_p tank_n 0 idiv_load div_p div_n prescaler
xconverter vdd 0 div_p div_n iconv_load clock cml2cmos
xclock_load clock 0 cparasitic C=5f

* idle pump precharging the filter from vpre; cp holds cp_amp
xpump vdd 0 0 vdd 0 vdd 0 icp_load iamp_load vpre vcp vc2 cp
xfilter vcp vc2 vtune 0 loop_filter

.control
tran 50p 300n
meas tran standby_a avg i(vsupply) from=5n to=19n
meas tran i_vco avg i(vm_vco) from=280n to=300n
meas tran i_div avg i(vm_div) from=280n to=300n
meas tran i_conv avg i(vm_conv) from=280n to=300n
meas tran i_cp avg i(vm_cp) from=280n to=300n
meas tran i_amp avg i(vm_amp) from=280n to=300n
meas tran vpre_final avg v(vpre) from=280n to=300n
meas tran vdd_final avg v(vdd) from=280n to=300n
let standby_ua = abs(standby_a) * 1e6
let i_vco_ua = i_vco * 1e6
let i_div_ua = i_div * 1e6
let i_conv_ua = i_conv * 1e6
let i_cp_ua = i_cp * 1e6
let i_amp_ua = i_amp * 1e6
let vpre_error_mv = abs(vpre_final - vdd_final + 0.6) * 1000
echo "standby_ua = $&standby_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_div_ua = $&i_div_ua"
echo "i_conv_ua = $&i_conv_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_amp_ua = $&i_amp_ua"
echo "vpre_error_mv = $&vpre_error_mv"
wrdata bias_startup.txt v(en) i(vm_vco) i(vm_div) i(vm_conv) i(vm_cp) i(vm_amp)
.endc

.end
