pfd reset pulse and 1 ns phase steps

.param period = 34.934n
.param edge = 200p
.param t0 = 10n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference and fb; start rises just after the first reference edge, as the
* start timer raises it, and the three edges after it pair with fb
vref ref_source 0 pulse(0 {vdd} {t0} {edge} {edge} {period/2 - edge} {period})
rref ref_source ref 50

vfb fb_source 0 pwl(0 0
+ {t0 + period} 0 {t0 + period + edge} {vdd}
+ {t0 + 1.5*period} {vdd} {t0 + 1.5*period + edge} 0
+ {t0 + 2*period + 1n} 0 {t0 + 2*period + 1n + edge} {vdd}
+ {t0 + 2.5*period} {vdd} {t0 + 2.5*period + edge} 0
+ {t0 + 3*period - 1n} 0 {t0 + 3*period - 1n + edge} {vdd}
+ {t0 + 3.5*period} {vdd} {t0 + 3.5*period + edge} 0)
rfb fb_source fb 50

* start comes from a flop clocked by the same reference edge
vstart start_source 0 pwl(0 0 {t0 + 250p} 0 {t0 + 250p + edge} {vdd})
rstart start_source start 1k

xpfd vdd vss ref fb start up upb dn dnb pfd

* pump switch gates
xload_up up vss cparasitic c=10f
xload_upb upb vss cparasitic c=10f
xload_dn dn vss cparasitic c=10f
xload_dnb dnb vss cparasitic c=10f

* a 2 ps step stopped with 'timestep too small' at the first reference fall
.tran 5p {t0 + 3*period + 10n}

.control
run
let half = v(vdd)[0] / 2

* the reference edge that raises start must not pump
meas tran release_up_v max v(up) from=5n to=40n
meas tran release_dn_v max v(dn) from=5n to=40n

* windows open 2 ns before each pair; control lines do not see .param
* coincident edges
let t1 = 10n + 34.934n - 2n
meas tran up_width1 trig v(up) val=$&half td=$&t1 rise=1 targ v(up) val=$&half td=$&t1 fall=1
meas tran dn_width1 trig v(dn) val=$&half td=$&t1 rise=1 targ v(dn) val=$&half td=$&t1 fall=1

* fb 1 ns late, then 1 ns early
let t2 = t1 + 34.934n
meas tran up_width2 trig v(up) val=$&half td=$&t2 rise=1 targ v(up) val=$&half td=$&t2 fall=1
meas tran dn_width2 trig v(dn) val=$&half td=$&t2 rise=1 targ v(dn) val=$&half td=$&t2 fall=1
let t3 = t2 + 34.934n
meas tran up_width3 trig v(up) val=$&half td=$&t3 rise=1 targ v(up) val=$&half td=$&t3 fall=1
meas tran dn_width3 trig v(dn) val=$&half td=$&t3 rise=1 targ v(dn) val=$&half td=$&t3 fall=1

* skew between upb and up
meas tran upb_fall trig v(upb) val=$&half td=$&t1 fall=1 targ v(up) val=$&half td=$&t1 rise=1

let reset_ps = 1e12 * (up_width1 + dn_width1) / 2
let reset_skew_ps = 1e12 * abs(up_width1 - dn_width1)
let up_lead_ps = 1e12 * (up_width2 - dn_width2)
let dn_lead_ps = 1e12 * (dn_width3 - up_width3)
let complement_skew_ps = 1e12 * abs(upb_fall)
echo "reset_ps = $&reset_ps"
echo "reset_skew_ps = $&reset_skew_ps"
echo "up_lead_ps = $&up_lead_ps"
echo "dn_lead_ps = $&dn_lead_ps"
echo "complement_skew_ps = $&complement_skew_ps"
.endc

.end
