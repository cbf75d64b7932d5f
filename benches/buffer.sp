charge pump buffer as a unity-gain follower on the idle node

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 50
vstart start_drive 0 {vdd}
rstart start_drive start 50

* pump state, set per run from the control block
vup up_drive 0 0
rup up_drive up 50
vupb upb_drive 0 {vdd}
rupb upb_drive upb 50
vdn dn_drive 0 0
rdn dn_drive dn 50
vdnb dnb_drive 0 {vdd}
rdnb dnb_drive dnb 50

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre vcp vc2 cp
xivco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u
xidiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u
xiconv iconv iconv 0 0 sg13_lv_nmos w=5u l=1u

* the follower's feedback is inside cp_amp, so the loop gain is taken from
* the closed-loop response as T = H / (1 - H)
vforce force 0 dc 0.55 ac 1
rforce force vcp 10
xfilter vcp vc2 vtune 0 loop_filter
xc3 vtune 0 cap_cmim w=54.7u l=54.7u

* the replica loop in cp is a unity follower from vcp_filtered to replica.
* It is driven alone, by a current into vcp_filtered, because its
* compensation capacitor hangs on idle and idle moves with vcp.
ireplica 0 xcp.vcp_filtered dc 0 ac 0

.control
set appendwrite
op
let supply = v(vdd)
set rail = "$&supply"
* states: pump idle, up alone, down alone
foreach state 0 1 2
  if $state = 1
    alter vup dc = $rail
    alter vupb dc = 0
  end
  if $state = 2
    alter vup dc = 0
    alter vupb dc = $rail
    alter vdn dc = $rail
    alter vdnb dc = 0
  end
  dc vforce 0.3 0.85 0.01
  let offset = v(xcp.idle) - v(vcp)
  wrdata buffer_dc.txt offset
  foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
    alter vforce dc = $level
    ac dec 20 10k 10g
    let gain_re = real(v(xcp.idle) / v(vcp))
    let gain_im = imag(v(xcp.idle) / v(vcp))
    wrdata buffer_ac.txt gain_re gain_im
    alter @vforce[acmag] = 0
    alter @ireplica[acmag] = 1u
    ac dec 20 10k 10g
    let replica_re = real(v(xcp.replica) / v(xcp.vcp_filtered))
    let replica_im = imag(v(xcp.replica) / v(xcp.vcp_filtered))
    wrdata replica_ac.txt replica_re replica_im
    alter @vforce[acmag] = 1
    alter @ireplica[acmag] = 0
  end
end
.endc
.end
