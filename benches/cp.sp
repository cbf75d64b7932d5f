charge pump up and down currents over the output range

* the bench powers up: every node starts at 0 V with the supply (uic), the
* supply ramps in 5 ns and en rises at 10 ns, so the latches and the bias's
* zero-current state have a defined start and no operating point is solved;
* the table starts at 100 ns, after the power-up's glitches on up and dn
vdd vdd 0 pwl(0 0 5n {vdd})

* enable, start and the pfd clocks, from 50 ohm with 200 ps edges
ven en_drive 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_drive en 50
vstart start_drive 0 pwl(0 0 300n 0 300.2n {vdd})
rstart start_drive start 50
vref ref_drive 0 pwl(0 0 700n 0 700.2n {vdd} 710n {vdd} 710.2n 0)
rref ref_drive ref 50
vfb fb_drive 0 pwl(0 0 3.0u 0 3.0002u {vdd} 3.01u {vdd} 3.0102u 0 3.5u 0 3.5002u {vdd} 3.51u {vdd} 3.5102u 0)
rfb fb_drive fb 50

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xpfd vdd 0 ref fb start up upb dn dnb pfd
xcp vdd 0 up upb dn dnb start icp iamp vpre pump vc2 cp
xfilter vcp vc2 vtune 0 loop_filter

* vco tuning input as c3, and the bias outputs that this bench does not use
xc3 vtune 0 cap_cmim w=54.7u l=54.7u
xivco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u
xidiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u
xiconv iconv iconv 0 0 sg13_lv_nmos w=5u l=1u

* vcp is held by a source while up, then down, is asserted alone; the
* ammeter sits at the pump pin so that the filter's charging current is not counted
vsense pump vcp 0
vforce force 0 pwl(0 {vdd-0.6} 400n {vdd-0.6} 600n 0.25 800n 0.25 2.8u 0.9 3.1u 0.9 3.3u 0.25 3.6u 0.25 5.6u 0.9)
rforce force vcp 10

.control
save v(vcp) i(vsense) v(up) v(dn)
tran 1n 5.7u 100n 5n uic
linearize v(vcp) i(vsense) v(up) v(dn)
wrdata cp_sweep.txt v(vcp) i(vsense) v(up) v(dn)
.endc
.end
