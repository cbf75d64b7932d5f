* lumped model of the off-core coil: 10 nH differential, q 10 at 916 MHz, centre tap ct
* each half is 5 nH with 2.88 ohm in series (q = 2 pi 916 MHz 10 nH / 5.76 ohm = 10)
.subckt coil tank_p tank_n ct
l1 tank_p mid_p 5n
r1 mid_p ct 2.88
l2 tank_n mid_n 5n
r2 mid_n ct 2.88
.ends coil
