bias mismatch: vpre against vdd - 0.6 V, and the pump current times r2

vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* pump released, with up alone asserted first
vstart start_source 0 {vdd}
rstart start_source start 1k
vup up_source 0 {vdd}
rup up_source up 1k
vupb upb_source 0 0
rupb upb_source upb 1k
vdn dn_source 0 0
rdn dn_source dn 1k
vdnb dnb_source 0 {vdd}
rdnb dnb_source dnb 1k

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre pump vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
xc3 vtune 0 cap_cmim w=54.7u l=54.7u m=1

* mirror inputs of the blocks left out
xvco_load ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xdiv_load idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
xconv_load iconv iconv 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1

* vcp is held at the lock point, and c2's plate 10 mV below it, so that the
* current in r2 gives its value. The pump's current is read at its pin.
vsense pump vcp 0
vhold vcp 0 {vdd - 0.6}
vr2 vc2 0 {vdd - 0.61}

.control
op
let supply = v(vdd)
let vpre_offset_mv = abs(v(vpre) - (supply - 0.6)) * 1e3
let r2 = (v(vcp) - v(vc2)) / i(vr2)
let up_current = i(vsense)

alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let down_current = -i(vsense)

let icp_up_ua = op1.up_current * 1e6
let icp_down_ua = down_current * 1e6
let icp_ua = (icp_up_ua + icp_down_ua) / 2
let r2_kohm = op1.r2 / 1e3
let icp_r2_v = icp_ua * 1e-6 * op1.r2
let vpre_offset_mv = op1.vpre_offset_mv
print vpre_offset_mv icp_up_ua icp_down_ua icp_ua r2_kohm icp_r2_v
.endc

.end
