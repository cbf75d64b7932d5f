standby current with en low while the reference rests anywhere from 0 V to vdd

.include build/netlist/hulver_pll.spice

vsupply vdd 0 {vdd}
ven en_source 0 0
ren en_source en 50

* a stopped or clipped-sine reference: held low, then ramped slowly to vdd
vref ref_source 0 pwl(0 0 1u 0 11u {vdd})
rref ref_source ref 50

vband1 band1_source 0 {vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 0
rband0 band0_source band0 1k

xdut vdd 0 en ref band1 band0 lo_p lo_n hulver_pll
xload_p lo_p 0 cap_cmim w=5.8u l=5.8u
xload_n lo_n 0 cap_cmim w=5.8u l=5.8u

* the en-low operating point needs gmin stepping from the start, KLU and
* reltol 1e-3, as in the lock bench: with reltol 1e-4, gmin stepping failed at
* slow_mos_fast_rc once the prescaler's loads changed, and with KLU alone at
* slow. reltol 1e-3 of the 0.45 to 10.7 uA drawn is below 11 nA, against the
* row's 1 uA
.nodeset v(xdut.xbias.branch_a)=0 v(xdut.xbias.branch_b)=0
.options noopiter reltol=1e-3 klu

.control
save i(vsupply) v(ref)
tran 20n 12u
let idd_ua = -i(vsupply) * 1e6
meas tran standby_ua avg idd_ua from=0.2u to=0.9u
meas tran standby_peak_ua max idd_ua from=1u to=12u
let extra = standby_peak_ua - standby_ua
echo "ref_standby_ua = $&extra"
.endc
.end
