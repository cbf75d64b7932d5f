Supply pushing and the lock on a bonded supply
==============================================

The VCO's varactor gates are the tank nodes, which the coil's centre tap holds at vdd, and their
wells sit at vtune. A change of vdd therefore moves the frequency by about minus the tuning slope,
as a change of vtune does in the other direction. Every other bench feeds the IP from an ideal
source. The tune bench measures the pushing at each corner, and the lock_supply bench runs the
whole loop with vdd fed through a bond wire to on-chip decoupling and steps the supply after lock.

Pushing
-------

After its sweep the tune bench finds the lock point of the picked band, the vtune at which the
band's measured curve reaches 916.0 MHz (linear between the sweep's points). It then runs the
loaded VCO of vco::circuit in that band, with vtune held at the lock point through 1.4 kohm, once
with the whole supply (vdd and the en, start and band sources) 20 mV above vdd and once 20 mV
below. The pushing is the difference of the two frequencies over 40 mV. The bench fails if the
band does not rise through 916.0 MHz between 0 V and vdd.

.. list-table:: Pushing at the lock point
   :header-rows: 1

   * - Corner
     - Band
     - Lock point vtune (V)
     - Tuning slope there (MHz/V)
     - f at vdd + 20 mV (MHz)
     - f at vdd - 20 mV (MHz)
     - Pushing (MHz/V)
     - Ripple for -50 dBc (mV)
   * - tt
     - 2
     - 0.6900
     - 121.9
     - 913.740
     - 918.377
     - -115.94
     - 1.561
   * - slow
     - 1
     - 0.4467
     - 157.9
     - 912.994
     - 919.415
     - -160.52
     - 1.128
   * - fast
     - 2
     - 0.6826
     - 193.3
     - 912.318
     - 920.162
     - -196.11
     - 0.923
   * - fast_mos_slow_rc
     - 1
     - 0.8111
     - 136.6
     - 913.604
     - 919.061
     - -136.41
     - 1.327
   * - slow_mos_fast_rc
     - 3
     - 0.5254
     - 130.4
     - 913.534
     - 918.525
     - -124.77
     - 1.451

The tuning slope is the bench's kvco_lock_mhz_per_v, across the sweep's points either side of the
lock point. The pushing lies within 5% of minus that slope at every corner. The trapezoidal rule at
20 ps lowers both frequencies of a pair alike (about -790 ppm), so it changes the pushing by less
than 0.1%. Two scratch runs of tune::push_run of commit c28e561 at tt, outside the bench, checked
the settings: a dwell of 90 ns in place of 30 ns gave -112.76 MHz/V, and a step of 10 mV in place
of 20 mV gave -112.86 MHz/V, against -112.86 MHz/V with the bench's own settings.

A sinusoidal ripple of amplitude A at fm = 28.625 MHz on vdd at the IP's pins modulates the
frequency by the pushing times A. Its narrow-band FM sidebands lie on the reference spur's
frequencies at 20 log10(pushing A / (2 fm)) dBc. The loop gain at 28.625 MHz is taken as
negligible, because the loop's crossover lies near 2 MHz, so the VCO is pushed as if it ran free.
The ripple that reaches vtune through the pump and the filter, and the amplitude modulation, are
left out. The bench prints the amplitude that gives -50 dBc as ripple_50dbc_mv
(tune::ripple_mv). The worst corner is fast, where a ripple of 0.92 mV at 28.625 MHz already gives
-50 dBc. No row judges the pushing or the ripple.

The figures come from the tune bench of the clean-clone CI run of the README's Results (commit
2b2edb7, started 2026-12-25 03:09 UTC), on the extracted core. An earlier run of the bench alone at
commit 13b5517, before the VCO's tail filter, gave -112.88 MHz/V at tt and 0.927 mV at fast.

Supply network
--------------

In supply mode the lock bench feeds the IP's vdd pin from the ideal {vdd} source through a bond
wire, and vss stays ideal. The IP carries its decoupling from vdd to vss at the pin.

.. list-table:: Supply network of the lock_supply bench
   :header-rows: 1

   * - Element
     - Value
     - Device
   * - Bond wire
     - 1 nH in series with 0.1 ohm
     - ideal L and R (about 1 mm of 25 um gold, with the skin effect at a few hundred MHz)
   * - Decoupling
     - 18.8 pF
     - 5 cap_cmim of 50 by 50 um
   * - Damped decoupling
     - 78.9 pF in series with 4.39 ohm
     - 21 cap_cmim of 50 by 50 um and an rsil of 10 um by 5 um

The decoupling takes 26 MIM squares of 2500 um2, 65000 um2 in all (about 0.26 by 0.26 mm with
spacing), about three times the drawn core's 20570 um2. The same 98 pF without the resistor would
resonate with the wire near 510 MHz with a Q of sqrt(L / C) / R, about 32. The pin's impedance
would then peak near 100 ohm, and every edge of the IP's current, at the harmonics of the
28.625 MHz reference and of the 229 MHz divider clock, would ring for 2 L / R = 20 ns. Four
fifths of the capacitance therefore sit behind a resistor of about 0.6 sqrt(L / Cb), where Cb is
the undamped 18.8 pF. That is the parallel damping branch that gives the least peak impedance for
a damped capacitance four times the undamped one. The undamped part holds the pin at the fast
edges. The resistor is rsil because 4.4 ohm of rppd would need a resistor about sixty times
wider than long. The bench prints the pin's impedance from an .ac run of the network alone with a
unit current into the pin. It peaks at 5.92 ohm at 676 MHz and is 0.206 ohm at 28.625 MHz, where the
wire sets it. The pin settles to within the IP's own ripple about 2 ns after the supply step
below.

Lock with a supply step
-----------------------

The lock_supply bench runs the lock bench's loop from en at tt, with its band search, release
placement, seed and solver settings (trapezoidal rule, 35 ps, reltol 1e-3, KLU). The source is
at vdd until 2.0 us, falls by 20 mV in 1 ns, and the run continues to 3.0 us. The step is
downward because a battery sags when its load rises, for example when the transmitter's power
amplifier is keyed once the synthesizer has locked. The frequency is averaged over each reference
period (32 VCO cycles) from the first crossing after the step. The recovery time is the time from
the step until that frequency stays within 200 ppm, and within 20 ppm, of 916.0 MHz to the end of
the run. The pin's figures are taken over the 14 reference periods before the step, and the
settled level over the last 14.

.. list-table:: Lock with vdd through the bond wire at tt
   :header-rows: 1

   * - Figure
     - Bonded supply
     - Ideal supply (lock bench)
   * - Band, release phase against its target 0.8
     - 2, 0.785
     - 2, 0.781
   * - Mean error over 1.5 to 2.0 us (ppm)
     - 2.0
     - 1.2
   * - Lock time to 200 ppm (us)
     - 1.196
     - 1.196
   * - vtune_lock (V)
     - 0.709
     - 0.710
   * - Supply current (mA)
     - 5.287
     - 5.289
   * - Reference spur (dBc)
     - -70.9
     - -71.9
   * - Pin before the step (V)
     - 1.19947
     -
   * - Pin ripple at 28.625 MHz, amplitude (mV)
     - 0.0038
     -
   * - Pin ripple, peak to peak (mV)
     - 7.2
     -
   * - Largest period error over the 14 periods before the step (ppm)
     - 4.1
     -
   * - Pin excursion after the step (mV)
     - -25.2
     -
   * - Pin change, settled (mV)
     - -20.0
     -
   * - Frequency excursion (MHz)
     - +1.657 (+1809 ppm), in the period ending 0.070 us after the step
     -
   * - Recovery to 200 ppm (us)
     - 0.419
     -
   * - Recovery to 20 ppm
     - not reached by 3.0 us
     -

The ideal-supply column is the lock bench at tt on the same netlists
(``signoff sim signoff/hulver.toml lock --corner tt,slow,fast,fast_mos_slow_rc,slow_mos_fast_rc -j 5``
on the tree of commit 8dc24f8, whose netlists are those of the run below). The bond wire and the
decoupling leave the lock, the supply current and the reference spur as they were. The pin's
ripple at 28.625 MHz is 0.0038 mV, far below the 1.6 mV that gives a -50 dBc spur at tt. Its
7.2 mV peak to peak comes from faster currents of the IP, chiefly at twice the carrier, which the
bench does not print.

The sag raises the frequency, since the pushing is negative. Read once a reference period from
the same run's waveform (lock::period_frequencies from the step), the error is +791 and +1837 ppm
in the first two periods, crosses zero 0.20 us after the step, reaches -383 ppm at 0.30 us, and
lies between -85 and -190 ppm from 0.45 us to the end of the run. The loop had settled within
4.1 ppm before the step, so the 20 ppm recovery is missed by the loop's own slow tail after a
frequency step, of the order of the filter's zero time constant, R2 C2 = 4.5 kohm by 98 pF,
0.44 us. The run does not separate that tail from a slow response of the bias to the supply.

The figures come from ``make lock-supply``, that is
``signoff sim signoff/hulver.toml lock_supply --corner tt -j 1 --out build/signoff/lock_supply``,
started 2026-12-24 18:37 UTC on the tree of commit ee62a7d. It took 22.4 CPU-minutes (1342.6 s
user and 2.6 s system by /usr/bin/time), with the band search, the run to the release and the .ac
of the network. An earlier run on the landed core before its tail filter (commit 13b5517) gave an
excursion of +1.606 MHz and the same 0.419 us to 200 ppm.

Not run
-------

The lock_supply bench ran at tt only, with a falling step only. The decoupling is placed by the
bench at the IP's pins and is neither in hulver_pll's netlist nor drawn, so no other bench sees it.
vss, the reference input and the band and en pins stay ideal, and the bond wire has no pad
capacitance, ESD device or coupling to other wires.
