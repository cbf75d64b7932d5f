vpre driver loop gain, broken at the drive transistor's gate, before and after start

vsupply vdd 0 {vdd}

* before start: the pump's precharge switches hold the loop filter and the
* vco's tuning input (c3) on vpre
xbias_precharge vdd 0 vdd ivco_precharge idiv_precharge iconv_precharge icp_precharge iamp_precharge vpre_precharge drive_in_precharge drive_precharge vpre_open
vstart_precharge start_precharge_source 0 0
rstart_precharge start_precharge_source start_precharge 1k
vup_precharge up_precharge_source 0 0
rup_precharge up_precharge_source up_precharge 1k
vupb_precharge upb_precharge_source 0 {vdd}
rupb_precharge upb_precharge_source upb_precharge 1k
vdn_precharge dn_precharge_source 0 0
rdn_precharge dn_precharge_source dn_precharge 1k
vdnb_precharge dnb_precharge_source 0 {vdd}
rdnb_precharge dnb_precharge_source dnb_precharge 1k
xcp_precharge vdd 0 up_precharge upb_precharge dn_precharge dnb_precharge start_precharge icp_precharge iamp_precharge vpre_precharge vcp_precharge vc2_precharge cp
xfilter_precharge vcp_precharge vc2_precharge vtune_precharge 0 loop_filter
xc3_precharge vtune_precharge 0 cap_cmim w=54.7u l=54.7u m=1

* after start: the switches are open, and the idle pump's filter is kept at
* vpre through 1 Mohm, since nothing else sets its level
xbias_released vdd 0 vdd ivco_released idiv_released iconv_released icp_released iamp_released vpre_released drive_in_released drive_released vpre_open
vstart_released start_released_source 0 {vdd}
rstart_released start_released_source start_released 1k
vup_released up_released_source 0 0
rup_released up_released_source up_released 1k
vupb_released upb_released_source 0 {vdd}
rupb_released upb_released_source upb_released 1k
vdn_released dn_released_source 0 0
rdn_released dn_released_source dn_released 1k
vdnb_released dnb_released_source 0 {vdd}
rdnb_released dnb_released_source dnb_released 1k
xcp_released vdd 0 up_released upb_released dn_released dnb_released start_released icp_released iamp_released vpre_released vcp_released vc2_released cp
xfilter_released vcp_released vc2_released vtune_released 0 loop_filter
xc3_released vtune_released 0 cap_cmim w=54.7u l=54.7u m=1
vlevel_released level_released 0 {vdd - 0.6}
rlevel_released level_released vcp_released 1meg

* other bias outputs: a diode and the gate of the block's own mirror
xvco_diode_precharge ivco_precharge ivco_precharge 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xvco_mirror_precharge 0 ivco_precharge 0 0 sg13_lv_nmos w=200u l=1u ng=1 m=1
xdiv_diode_precharge idiv_precharge idiv_precharge 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xdiv_mirror_precharge 0 idiv_precharge 0 0 sg13_lv_nmos w=130u l=1u ng=1 m=1
xconv_diode_precharge iconv_precharge iconv_precharge 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 m=1
xconv_mirror_precharge 0 iconv_precharge 0 0 sg13_lv_nmos w=15u l=1u ng=1 m=1
xvco_diode_released ivco_released ivco_released 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xvco_mirror_released 0 ivco_released 0 0 sg13_lv_nmos w=200u l=1u ng=1 m=1
xdiv_diode_released idiv_released idiv_released 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
xdiv_mirror_released 0 idiv_released 0 0 sg13_lv_nmos w=130u l=1u ng=1 m=1
xconv_diode_released iconv_released iconv_released 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 m=1
xconv_mirror_released 0 iconv_released 0 0 sg13_lv_nmos w=15u l=1u ng=1 m=1

* the drive gate's load stays on drive_g through a copy of the drive
* transistor whose drain is at ground, so that the break does not lighten
* the node that returns the signal
xgate_precharge 0 drive_precharge vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1
xgate_released 0 drive_released vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1

* dc closes each loop through its inductor; ac drives the gate alone
vinject inject 0 dc 0 ac 1
lbreak_precharge drive_precharge drive_in_precharge 1g
cinject_precharge drive_in_precharge inject 1
lbreak_released drive_released drive_in_released 1g
cinject_released drive_in_released inject 1

.control
ac dec 40 1k 10g
let precharge = -v(drive_precharge) / v(drive_in_precharge)
let precharge_mag = mag(precharge)
let precharge_phase = cph(precharge) * 180 / pi
wrdata vpre_loop_precharge.txt precharge_mag precharge_phase
let released = -v(drive_released) / v(drive_in_released)
let released_mag = mag(released)
let released_phase = cph(released) * 180 / pi
wrdata vpre_loop_released.txt released_mag released_phase
.endc

.end
