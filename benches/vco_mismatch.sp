vco start-up and prescaler division with mismatch, at the bottom of the lowest band

vsupply vdd 0 {vdd}

* enable from a cmos driver; an exponential edge, because a pwl corner while
* the core is unbiased stopped ss and ff runs with timestep too small
ven en_source 0 exp(0 {vdd} 10n 60p 1 1n)
ren en_source en 1k

* lowest band with vtune at the bottom of its range: the slowest start-up and
* the smallest tank swing inside the tuning range. The prescaler is released
* once the start-up is over, as start does in the loop.
vstart start_source 0 pwl(0 0 150n 0 150.1n {vdd})
rstart start_source start 1k
vband1 band1_source 0 {vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {vdd}
rband0 band0_source band0 1k
vtune_source vtune_drive 0 0.3
rtune vtune_drive vtune 1.4k

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xvco vdd 0 tank_p tank_n vtune band1 band0 ivco start vco_core
xcoil tank_p tank_n vdd coil
* wiring outside the drawn core, as in hulver_pll
xwire_p tank_p 0 cparasitic C=100f
xwire_n tank_n 0 cparasitic C=100f
xprescaler vdd 0 tank_p tank_n start idiv outp outn prescaler
xconv vdd 0 outp outn iconv clk cml2cmos
xlo_p tank_p 0 cap_cmim w=5.8u l=5.8u m=1
xlo_n tank_n 0 cap_cmim w=5.8u l=5.8u m=1

* mirror inputs of the blocks left out
xcp_load icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xamp_load iamp iamp 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* devices are silent in transient, so the tank starts from a seeded sample of
* its thermal noise, 4kT / 460 ohm up to 5 GHz; samples every 100 ps, because
* each one is a breakpoint
vkick kick 0 dc 0 trrandom(2 100p 0 1 0)
bkick tank_p tank_n i = {sqrt(4 * 1.380649e-23 / 460 / 200p)} * sqrt(temper + 273.15) * v(kick)

.save v(en) v(tank_p) v(tank_n) v(outp) v(outn)
* trapezoidal integration, as in the other vco benches
.options method=trap
.control
* 200 ns keeps the final 40 ns clear of a start-up as late as the 140 ns limit.
tran 20p 200n 0 20p
let vd = v(tank_p) - v(tank_n)
let out = v(outp) - v(outn)
meas tran amplitude_v max vd from=160n to=200n
wrdata vco_startup.txt v(en) vd
wrdata prescaler_out.txt vd out
.endc

.end
