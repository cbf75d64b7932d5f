counter start timer and divide by 8 on kit cells

.param ref_period = 34.934n
.param clk_period = {ref_period / 8}
.param edge = 200p
.param t_ref = 5n
.param t_en = 20n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sources
vref ref_source 0 pulse(0 {vdd} {t_ref} {edge} {edge} {ref_period/2 - edge} {ref_period})
rref ref_source ref 50
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
ren en_source en 1k

* clk edges fall midway between reference edges, as the held prescaler
* releases them; the clock runs from the start here, which the held
* divider must ignore
vclk clk_source 0 pulse(0 {vdd} {t_ref + clk_period/2} 100p 100p {clk_period/2 - 100p} {clk_period})
rclk clk_source clk 500

xcounter vdd vss en clk ref fb start counter

* next stages: the pfd on ref, fb and start, prescaler and pump on start
xpfd vdd vss ref fb start up upb dn dnb pfd
xload_start start vss cparasitic c=20f
xload_up up vss cparasitic c=10f
xload_upb upb vss cparasitic c=10f
xload_dn dn vss cparasitic c=10f
xload_dnb dnb vss cparasitic c=10f

* a 10 ps step held every step at 10 ps over the whole run; 100 ps leaves the
* edges to the step control. The run ends after fb's second rise.
.tran 100p 265n

.control
run
let half = v(vdd)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran start_rise when v(start)=$&half rise=1
meas tran fb_span trig v(fb) val=$&half rise=1 targ v(fb) val=$&half rise=2
meas tran fb_high trig v(fb) val=$&half rise=1 targ v(fb) val=$&half fall=1
let start_delay_ns = 1e9 * (start_rise - en_rise)
let fb_period_ns = 1e9 * fb_span
let fb_duty_pct = 100 * fb_high / fb_span
echo "start_delay_ns = $&start_delay_ns"
echo "fb_period_ns = $&fb_period_ns"
echo "fb_duty_pct = $&fb_duty_pct"
.endc

.end
