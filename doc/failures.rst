Design failures
===============

Each entry gives what failed, the cause that was found, and the fix that is now in the design.
Figures are from ``signoff sim signoff/hulver.toml BENCH --corner CORNER`` or from scratch runs of
the same cells, as stated.

Bias
----

Amplifier latch at ten times the current
   With the amplifier's tail mirrored from the core, a second DC solution existed with the mirror
   line at 0.2 V, about 650 uA in the core and the input pair in triode. The tail now has its own
   bias from an rhigh resistor and a diode, switched by en, and the second solution is gone.

vpre moved with the supply
   vdd - vpre moved by 0.23 V per volt of supply. The NMOS sink that pulls the 20 uA through the
   vpre resistor worked at 0.45 to 0.7 V of drain voltage against 0.25 V on its reference, an 11%
   ratio error. A low-voltage cascode holds the drop within 1 mV from 1.08 to 1.32 V.

Slow current settling
   The bias currents took about 80 ns to settle, from 3 to 4 pF on the mirror line (8u/1u units)
   driven by a 10 uA amplifier. Units of 4u/0.5u and a 20 uA tail brought it to 28 ns at tt.

Slow start
   The start-up device took 30 ns to turn on behind a 0.15u/20u pull-up. A 0.3u/4u pull-up
   starts it at once.

Lagging vpre reference
   Sink devices of 12u/3u put about 7 pF on the NMOS bias line. They are now 4u/1u.

Standby current over the limit
   A 1 Mohm standby divider drew 2.9 uA at the fast corner, over the 2 uA limit. It is now
   1.6 Mohm (1.71 uA at fast).

vpre driver margin after start
   Once start opens the precharge switches, vpre carries only its own hold capacitor. With
   5 pF there the driver's loop (the follower and the 60 um drive transistor, broken at the
   drive gate in the ``vpre_loop`` bench) had 52.1 to 55.2 degrees over the five corners, because
   its unity gain at about 70 MHz sat close to the pole at the drive gate. The hold capacitor is
   now 120 um square (about 22 pF), which gives 66.5 degrees at slow_mos_fast_rc, the worst
   corner, and at least 93 degrees while the filter is attached.

A measure hid a node
   A meas named ``vpre`` hid ``v(vpre)`` from a later ``wrdata``. Measure names now differ from
   node names.

Prescaler
---------

Second stage never started
   Tail-less latches whose clock gates sat at a replica bias lost their state as soon as the
   reset was released: with the clock swing only partly steering, the holding pairs had a loop gain
   below one, and a divider whose two sides are equal stays so in a simulator that has no noise.
   Each latch now has a tail current source, with the AC-coupled clock gates biased 0.3 V above the
   tail mirror's gate, a footer switch under the clock pair for the reset, and a wide holding pair
   in the second stage.

Prescaler release with mismatch
   The ``vco_mismatch`` bench, which releases the prescaler from the VCO at the bottom of the
   lowest band, gave a runt at the output right after release in 1 of 5 samples at tt. A scratch
   sweep of the release time over one cycle of an 850 MHz clock of 0.25 V a side, without
   mismatch, showed the same runt at one release phase. While held, latch B of the first stage
   rested opposite to latch A, so a release late in its tracking phase gave a part toggle of b1,
   which the coupling capacitors passed to the second stage's clock.

   First attempt: latch B's reset switch moved to b1p, so that b1 rests equal to a1 and only
   latch A moves in a part phase, with the second stage's clock offsets swapped to match. The
   second stage then toggled at once at release in 5 of 11 release phases.

   Second attempt, kept: the same reset with the second stage clocked from b1 through crossed
   coupling capacitors (b1n to g2p, b1p to g2n) and the offsets as before, so that the first full
   b1 edge after release clocks the output. The release sweep is clean at all 11 phases (first
   output edge 0.29 to 1.28 ns after release, half periods within 60 ps), prescaler_release gives
   9.5 to 19.1 ps at the five corners, and 23 of the 25 mismatch samples divided correctly (24 of 25
   once the VCO benches moved to trapezoidal integration). The failing samples, all at
   slow_mos_fast_rc, show the second stage's clock near zero just after release, where b1 sags
   from its held level while the first stage's tails take over from the reset sinks.

   Third attempt: the second stage's clock offsets 1.5 times stronger cleared every mismatch
   sample at tt and slow_mos_fast_rc, but at fast the prescaler then lost a toggle at release
   (prescaler_release 1562 ps). At 1.25 times, 4 of 25 mismatch samples failed at fast. The offsets
   are back at their first size. The row was listed in signoff/pending after this attempt, with
   a release retimed to the tank as the fix left to try. The crossings then showed the cause, in
   the next entry, and its fix divides correctly in all 25 samples.

Prescaler second stage at the hot crossings
   ``make crossings`` gave wrong half periods without mismatch in the ``vco_mismatch`` bench at
   tt, 1.08 V, 85 C (3) and ss, 1.32 V, 85 C (2), and a scratch run at ss, 1.08 V, 85 C gave 2.
   Probed at tt, 1.08 V, 85 C, the first stage divided with about 0.28 V of differential swing,
   and the second stage's coupled clock reached only 0.2 V either way. Its 10 um clock pairs,
   with the larger overdrive of hot and slow devices, then split each latch's tail between track
   and hold, and both of its outputs sagged to zero for several nanoseconds after release. Larger
   coupling capacitors (13 to 18 um) changed nothing, as the clock was lost to the swing, not to
   the divider. Clock pairs of 20 um cleared tt and ss at 1.32 V but not ss at 1.08 V. 40 um pairs
   cleared every crossing, but lost a half period in one mismatch sample at slow and raised
   prescaler_release to 92 ps. Kept: 20 um clock pairs with the first stage's loads lengthened
   from 7.6 to 9.5 um (1.25 kohm, 0.5 V swing at 0.4 mA). In scratch runs of the same decks this
   cleared the four hot crossing points and all 25 mismatch samples at the five corners, and gave
   prescaler_release 4.8 to 13.8 ps. The two failing crossings are now the rows
   prescaler_hot_low_supply and prescaler_slow_hot, the latter at both ends of the supply.

Tails dropped out at release
   With the tails gated at their gates, the tail line took about 2 ns to recharge from the 50 uA
   reference, and every latch forgot its state meanwhile. The tails are now always biased, a
   footer switch in series is released instead, and the tail line carries 1 pF.

Wrong clock centring after release
   While held, the first stage rests at vdd and vdd - 0.3 V, so the second stage's coupling
   capacitors charged to that difference and its clock swung between 0 and -0.6 V after release,
   adding and losing toggles for several coupling time constants (scratch run at tt, slow and
   fast: extra output crossings 1.6 and 0.4 ns after the first). While start is low, the second
   stage's clock gates are now held about 0.17 V above and 0.2 V below their bias, so that they are
   centred once the first stage toggles. The bench ``prescaler_start`` holds this as a row.

Clock ripple on the first stage's output
   The first stage's clock pair steered only partly on a 0.3 V swing, so its output carried a
   large ripple at the clock frequency, and the second stage lost its state at the fast corner.
   The clock pair is now 16 um wide with 0.38 pF coupling capacitors.

Tuning range at slow_mos_fast_rc
   At ss, 1.08 V and -20 C with the low-capacitance passives every band moved up by about 70 MHz
   from tt, and the lowest band started at 909.2 MHz at vtune 0.3 V, so 890 MHz was not covered
   (cover margin -19.2 MHz, tune bench). The band step, about 60 MHz from band 0 to band 3 at the
   low end, was smaller than the 17% spread between the corners. The switched capacitors are now
   17 and 24 um square in place of 14 and 20 um, and the margin is 6.7 MHz at that corner, 35.5 MHz
   at tt and 50.3 MHz at fast.

VCO noise
---------

Tail current noise set the phase noise
   Once the phase_noise bench counted the tail current's term, the landed core (extracted, at tt,
   band 2 at vpre) gave a tail current noise of 0.98 nA/rtHz at 1 MHz and a sensitivity of
   -5.66 MHz/mA, so a tail term of -108.2 dBc/Hz against a Leeson estimate of -127.8, and
   phase_noise at about -108 against its -118. These figures are from scratch runs of the landed
   cells with the bench's method (.noise of the tail current at the dc point, and two transients
   with 2.5 uA added to or taken from ivco). Most of that noise came from the bias's bandgap core,
   its V/R resistor and output mirror, and from the 2u/0.5u mirror diode's flicker noise, mirrored
   40:1 into the tail, whose gate was filtered only at 27 MHz (10.4 kohm and 0.6 pF). The tail's
   gate now sits behind 2.4 Mohm of rhigh and 10 pF of cap_cmim, a pole near 6 kHz, so that
   everything ahead of the filter is 45 dB down at 1 MHz and the resistor's own noise is about
   15 pA/rtHz at the tail. A transmission gate shorts the resistor until start, so that the
   filter charges within the VCO's start-up.

A 50 uA reference could not charge the filter
   With the 40:1 mirror, the 50 uA reference charged 10 pF to the tail's gate voltage in about
   110 ns, and vco_startup in scratch runs rose to 128 ns at tt and 161 ns at fast_mos_slow_rc.
   The reference is now 200 uA and the mirror 10:1, so the filter charges in about 30 ns, for
   150 uA more supply current.

A bypass that hardly conducted at 1.08 V
   The tail's gate and the mirror diode sit at about 0.6 V. At ss, 1.08 V and -20 C an nmos
   bypass then had about 0.5 V of gate drive against its raised threshold, and at start the gate
   still lagged the diode by 36 mV at slow and 54 mV at slow_mos_fast_rc, with start-up at 120 ns.
   A pmos beside it with its well on vdd helped little, because of its own body effect. The pmos
   now has its well on ivco, which removed the lag (under 2 mV at every corner) and brought the
   start-up at slow back to 63 ns.

Tail flicker noise at fast
   With the 80u/0.5u tail behind the new filter, the tail's own flicker noise was most of the
   46.6 pA/rtHz left at fast, where the sensitivity is largest (-6.9 MHz/mA), and the tail term
   stood only 4.7 dB under the Leeson estimate. The tail is now 160u/1u at the same width over
   length, four times the gate area, and the diode 16u/1u: 31.7 pA/rtHz and 7.8 dB at fast in
   scratch runs.

VCO core layout
---------------

One device for every finger
   Magic extracts the drawn core as one device for every finger: 279 instances in place of the
   schematic's 22. The lock run then took 18 CPU-minutes for the loop alone at tt, about 40%
   more than with the schematic core. The kit's models also apply their outer fringe term once
   for every instance and divide it by ng within one, so a per-finger netlist carries the
   varactor array's fringe 68 times: at 0.6 V a varactor side read 1.130 pF as 68 instances and
   0.995 pF as one with ng=68 (the schematic's pre-layout estimate is 1.226 pF), which put the
   extracted tank 7.5 MHz lower. ``make layout`` now extracts the core in Magic with the sign-off
   match's settings and merges the fingers of each device that share all four nets into one
   instance, with widths, finger count and junction areas summed (scripts/pex_merge.tcl), as the
   models expect of an extractor. Every capacitor of the extraction is kept, and signoff's match
   and its capacitance check run on that netlist.

Band plan after extraction
   The extracted core carries 209 fF of wiring a side, 131 fF of it to vtune over the varactor
   arrays, against the 250 fF that the schematic estimated, and 100 fF more stays outside the core
   at the top level. On the merged extraction the lowest band began at 894.5 MHz at vtune 0.3 V at
   slow_mos_fast_rc (cover margin -4.5 MHz), while fast_mos_slow_rc kept 24.4 MHz at the top. A
   uniform change of Cfix could not give both mixed corners 100 fF of room, because the bottom
   moves 6.5 MHz and the top 9.8 MHz per 100 fF. The band capacitors grew from 17 and 24 um to
   18.5 and 26.1 um square, which lowers the bottom of the lowest band without moving the top of
   the highest, and Cfix grew from 22.3 to 22.65 um a half. With the outside wiring at 0, 100 and
   200 fF the margins are 7.4, 13.5 and 15.3 MHz at slow_mos_fast_rc and 28.6, 18.8 and 9.4 MHz at
   fast_mos_slow_rc (``make tune-wiring``).

rhigh read back as rppd
   Magic writes rhigh without the nSD (7/0) that the kit's layers need to tell it from rppd, so
   the redrawn filter resistor was extracted as rppd segments and failed the match. Since
   the two look alike in the GDS, ``scripts/extblock.py`` now takes the cells that hold rhigh and
   copies their pSD onto nSD, beside the EXTBlock that every resistor gets.

The kit's snake resistor
   The rhigh generator's snake geometry stopped with "Empty stack", because its snake procedure
   pops one more box than it pushes. Rfilt is drawn as straight segments of the generator's tiled
   form, joined in series at alternate ends on Metal1, which netgen merges into the schematic's
   one 900 um resistor.

Filter resistor on the substrate ring
   The first resistor, sixteen segments of 56.25 um, was wider than the room between the filter
   array and the ring, and its last segment's head lay on the ring's Metal1. The tail's gate, the
   top plates and both switches then read as vss in the match. It is now fifteen segments of 60 um,
   with its far end at the bottom. The generator's Metal2 pads on the heads were also under the
   minimum area (M2.d), so the segments are drawn without them and only the two ends get vias.

TopMetal1 between the inner filter plates
   A 2.4 um TopMetal1 strap alone in the gap between the two inner plates stood 0.4 um from the MIM
   (MIM.e, 0.6 um) and left a notch to the plates (TM1.b). The gap is now filled with TopMetal1 up
   to the array's edge, and the strap to the tail's gate starts there.

VCO benches
-----------

Prescaler judged at a swing no corner gives
   The first prescaler mismatch bench drove the prescaler at 1 GHz with 0.9 of the smallest
   amplitude that the tune bench prints at any corner (0.371 V, band 3 at vtune 0 V at
   fast_mos_slow_rc, outside the control range). At fast and slow_mos_fast_rc the first stage then
   stopped dividing even without mismatch, although the tank never swings below 0.555 V there,
   and a scratch run at tt showed 916 and 800 MHz harder to divide than 1 GHz. The bench now
   drives the prescaler from the VCO itself, in the lowest band at vtune 0.3 V, the smallest
   swing and lowest frequency inside the tuning range at each corner, and the same run gives the
   start-up row with mismatch.

A seeded noise source that set the time step
   A trrandom current with a 10 ps step across the tank put a breakpoint every 10 ps for the whole
   run, which made the loaded VCO five times slower to simulate, and its white noise pulled the
   frequency by about 0.1%. The start-up noise in the lock bench is a seeded PWL that ends once
   the oscillator has started, and the VCO benches use a 100 ps step.

A tail sensitivity from one run with a step
   The first K_I measurement stepped the current into ivco within one run of the loaded VCO and
   read the frequency before and after the step. Through the bypass's resistance and the 10 pF
   filter the tail settled over more than 40 ns after the step, so the window after it read K_I
   about 25% low against two runs each settled from en. The bench now makes the two runs, with
   the current moved 5% either side of the bias's own, and takes K_I from their mean tail
   currents and frequencies.

Charge pump
-----------

Up/down mismatch built into the design
   Without mismatch at tt the down current rises from 485 to 516 uA between vcp 0.3 and 0.85 V
   while the up current falls from 507 to 492 uA: the sg13_lv sources change their current by 8
   to 10% over that drain range at L of 2, 4 and 8 um, and 200 ohm of rppd degeneration barely
   helps. Centring the up to down ratio brought tt to 4.9%, with 8.2% at slow and 7.5% at fast.

A mirror ratio set by finger width moved the wrong way
   Widening the PMOS diode's fingers from 20 to 21 um, meant to lower the up current by 5%,
   raised it by 6%. The ratio is now set by finger count at equal finger width (57 against 6).

Buffer phase margin
   The buffer had 50.2 degrees at tt with the down switch on, where the output driver carries only
   about 0.14 mA and the Miller capacitor's right-half-plane zero falls low. A 500 ohm rppd in
   series with the capacitor, now 1.5 pF, gives 67.4 degrees.

Standby current of cml2cmos
   With en low, a weak pull-down that parked the converter's internal node low opened a path from
   the PMOS mirror back through the input pair, whose tail node floats near the inputs: 46.8 uA at
   tt and 78 uA at fast with the bias off (bias_startup). The node is now parked high by a weak
   PMOS, and the converter draws about 1 nA with en low (scratch operating point at tt).

Standby current of the prescaler's offset sources
   The second stage's reset offsets were first fed from vdd through a switch and rhigh. With en
   low, that current ran into the prescaler's bias diode and turned on every tail and reset sink:
   0.32 mA from the supply in the lock bench's en-low operating point. The offsets now come from
   mirrors of the tail bias, which is off with en.

vpre settled slowly from a cold filter
   The first vpre driver, an NMOS follower with a 40 uA sink, settled in weak inversion with a time
   constant of about 95 ns on 104 pF, so vpre was only 0.578 V 140 ns after en at tt (68 mV off,
   ``precharge`` bench). Raising the follower current fivefold did not help, since its gate then
   charged slowly from the 5 uA replica. The follower now drives the gate of a 60 um PMOS with a
   loop gain of about 5, which sources over 1 mA while vpre is far below its level and brings it
   within 2 mV by 100 ns at tt. The bench at first sampled vtune at one instant and read the
   tank's ripple at twice the carrier (about 90 mV peak to peak at tt) as an error; it now takes
   the mean over 130 to 140 ns.

Charge pump replica loop
   The first replica amplifier took vcp straight to its input, which fed vcp back into the buffer's
   output through the up source: the buffer's margin fell to 58.9 degrees at fast, and the replica
   loop had 24 degrees. A 20 kohm and 1 pF filter on that input restored the buffer. A 6 pF
   compensation capacitor to ground then stabilised the replica loop but added 3.5% of up current
   while the bench ramped vcp; it now goes to the idle node, which follows vcp. An unfolded NMOS
   input pair went into triode at slow with vcp at 0.85 V and left the replica 81 mV off vcp; the
   pair is folded through a PMOS mirror.

Finger width changes the device
   PMOS diodes at 50 uA, L 1 um, tt: 120 um in 6 fingers gave 0.747 V, 132 um in 6 fingers gave
   0.738 V, and 120 um in 12 fingers gave 0.773 V. Replica and main devices now use the same
   finger width, with ratios set by finger count.

Whole loop
----------

Standby current with a resting reference
   With en low and the reference resting mid-supply, as a stopped or clipped-sine oscillator
   leaves it, the pfd's input inverter and the counter's clock inputs conducted through. The
   ``standby`` bench, which ramps ref slowly from 0 V to vdd with en low, read a rise of
   118.95 uA at tt over 0.96 uA with ref low. The reference now enters through ref_input, a NAND
   with en and a driver, whose NMOS stack is open while en is low. The rise is now 0.2 nA at tt
   and 3.1 nA at the fast corners, held by the row standby_reference.

Operating points through ngspice's fallback
   At ss and -20 C the en-low operating points of the ``cp`` and ``precharge`` benches failed in
   gmin and source stepping and ended in ngspice's transient fallback, which can leave a node
   floating. Setting the cp bench's bandgap branches near their unpowered level and going to
   gmin stepping at once, as the lock bench does, mended the nominal runs, but the CI run of
   commit 0f5bfb5 still noted a fallback in the cp bench, and ``signoff sim signoff/hulver.toml
   cp`` at the five corners found it in three of the 100 mismatch samples (slow sample 20,
   slow_mos_fast_rc samples 16 and 20). The cp bench now powers up instead: every node starts at
   0 V with the supply (uic), the supply ramps in 5 ns, en rises at 10 ns, and the table starts
   at 100 ns, after the power-up's glitches on up and dn. The same command on the new bench gave
   every cp_mismatch figure as before at the printed precision (worst 3.171 % at
   slow_mos_fast_rc sample 5) and no fallback. In the precharge bench the held filter
   level fought the closed precharge switches. Nodesets on the pump's floating nodes moved the
   failure from one corner to another, so that bench now starts from a defined state (uic):
   every node at 0 V but the filter and vpre at 0.1 V, with en rising 10 ns later. Its figures
   moved by at most 0.5 mV.
   The ``standby`` bench solves the same en-low operating point as the lock bench, and after the
   prescaler's first-stage loads changed, its gmin stepping failed at slow_mos_fast_rc in a
   clean-clone CI run of commit 91d608c, and the transient fallback failed too, so the row had
   no value. KLU alone then failed at slow. The bench now uses the lock bench's own solver
   settings (KLU, reltol 1e-3), and converges by gmin stepping at the five corners and the seven
   crossings with the same figures to 0.1 nA (``signoff sim signoff/hulver.toml standby``).

VCO benches' run time
   Every VCO bench integrated with Gear at a 10 ps step, and the tune bench alone took 7.2
   CPU-minutes a corner. With the trapezoidal rule at 20 ps the tuning curve at tt moved by at most
   0.07 MHz, the loop margin by 0.01 degree and the phase noise not at all, in about 55% of the
   time. The counter check ran with a 10 ps step, which ngspice also took as its largest step over
   the whole 330 ns; at 50 ps its figures are the same in 38% of the time. It now runs at 100 ps
   to 265 ns, after fb's second rise, with fb's period and duty cycle over its first period. At tt
   and slow (``signoff sim signoff/hulver.toml counter_check --corner tt,slow``, beside a lock
   run) the 265 ns run took 130.8 CPU-seconds at 50 ps and 107.3 at 100 ps. At 100 ps the start
   delay and fb's period were those of the 330 ns run at the printed precision (159.99 and
   160.165 ns, 34.934 ns), and the duty cycle moved by at most 0.003 points.

Lock run time and the integration method
   The lock run took 27.7 CPU-minutes at tt with Gear integration and a 15 ps maximum step
   (148,381 time points). Looser tolerance and KLU alone saved little, and a longer step with
   Gear shifted the VCO's simulated frequency: at 25 ps the lock point moved 31 mV up in vtune
   and the lock time rose 18%, at 35 ps 78 mV and 39%. The trapezoidal rule keeps an
   oscillator's frequency much closer at the same step. The lock run now uses it with a 35 ps
   step, reltol 1e-3 and KLU. On the schematic core that took 65,826 time points and 12.9
   CPU-minutes beside other runs, with the mean error, supply current and spur within 6 ppm,
   0.02% and 0.8 dB of the reference settings and the lock time within 3.5%. A 45 ps step moved
   the lock time by 14% and was not taken. The start-up noise source now stops at 150 ns instead
   of 250 ns, which removes 1,000 breakpoints and left every figure the same, and the whole bench
   takes 14.0 CPU-minutes alone at tt on the extracted core.

No operating point at the cold corners
   The lock bench stopped at slow and slow_mos_fast_rc (ss, 1.08 V, -20 C) before its first time
   step: the en-low operating point failed with "timestep too small" on the bandgap's pnpMPA,
   which has no current then. ``.options noopiter``, which sends the solver to gmin stepping at
   once, found the point at slow but not at slow_mos_fast_rc, and a smaller gmin only at the
   latter. With noopiter and a nodeset of the bandgap's two branches at 0 V, the en-low point
   converges at all five corners (scratch operating points of the lock deck). The lock deck sets
   both.

Counter and pfd
---------------

ref is a keyword
   read_slang stopped on the port name ``ref``, a SystemVerilog keyword. The port is the escaped
   identifier ``\ref``, whose name is still ref in the netlist.

Undriven outputs in the synthesised netlist
   ``check -assert`` reported fb and start undriven, because the kit cells had no port directions.
   The kit's Liberty is read with ``read_liberty -lib`` first.

Unknown outputs missed in Icarus
   Initialising en to 0 makes no negative edge, so the outputs stayed unknown at time 0, and an
   event-based unknown check also missed a flop that was never reset. The bench drives en from x
   to 0 and samples the outputs every 100 ps.

Constant bits in the netlist converter
   tcllib's json turns Yosys's constant bits "0" and "1" into integers. Bits below 2 are treated
   as constants; the converter's test caught this.

Reset pulse too long
   The first pfd gave a 519 ps reset at tt (709 ps at slow) with two L 0.5 um inverters; the path
   without the chain already took about 215 ps, mostly a NAND3 with 1 um PMOS driving three gates.
   That NAND3 has 2 um PMOS and the chain L 0.18 um, for 254.6 ps at tt.

Time step on a static pfd
   The pfd bench stopped with "timestep too small" at the first ref fall with a 2 ps maximum step,
   on a circuit that was static then; 5 ps and 1 ps steps both run. The cause was not found, and
   the bench uses 5 ps.

Complex vectors in wrdata
   ngspice's wrdata writes three columns for a complex vector, which the table reader rejects. The
   loop bench writes real and imaginary parts as separate vectors.

VCO start-up bench
   vco_startup stopped with "timestep too small" at ss and ff at the first corner of a PWL en
   while vco_core was unbiased; it still failed without the bias and prescaler and passed without
   vco_core, so the floating tail node of an unbiased core is the likely cause. en now rises as an
   exponential edge (60 ps time constant) through 1 kohm.

Loop model and logic
--------------------

The gated reference's edge at en
   In the lock bench en rises while ref is high, so ref_gated rises with en. The transistor counter
   does not count that edge, because its reset is released by the same en, and start rose at the
   fifth reference edge after en (175.8 ns at tt). The first model counted it, as zero-delay RTL
   does, and started one reference period early. The model now releases the counter's reset 10 ps
   after the gate opens, and the logic bench checks start at the fifth edge with en rising both
   while ref is low and while it is high.

Parameter lines read as missing
   Under Verilator, ``$sscanf`` returns -1 where the line ends before the format does, so a
   scalar line read with the table rows' format was taken for an unreadable one. Each kind of
   line is now read with its own format.

Start voltages read from a rippling node
   vtune carries the tank's ripple (0.56 to 0.63 V at tt before release), and the model first took
   the precharged voltages at the instant of the reference edge. It now takes their mean over the
   reference period before it, 0.5995 V against the 0.6065 V of the instant.

The vco in the loop runs below its tuning curve
   At tt the loop's vco ran 2.05 to 2.15 MHz below the tuning bench's curve at the same mean
   vtune, all through the lock (model_lock run at tt, per reference period). About 1 MHz of it is
   the lock run's 35 ps trapezoidal step against the tuning runs' 20 ps (a scratch run of the
   loaded vco at vtune 0.6 V, 903.15 against 902.18 MHz), and the rest is the loop's loading of
   the tank. The model keeps the tuning bench's curve, so its vco starts 2 MHz nearer the target
   than the transistors'. Its first fb edge was then 125 ps earlier than theirs, and the model's
   phase at release is now moved until its first fb edge lands within 10 ps of theirs (R12).
   With the offset added to the curve in a scratch run, the model's lock time rose from 1.371 to
   1.440 us against the transistors' 1.231 us, so the offset does not explain the difference. The
   transistors also settle faster after their overshoot, which the model does not show.

The loop's margin without the pump on the filter
   The loop bench took the filter's impedance from an .ac run of the filter and the vco's tuning
   input alone, so the pump's own load on vcp was left out: its output switches and the buffer's
   input filter (7.5 kohm and a 1.4 pF cap_cmim). Measured at 1 MHz with the idle pump in place,
   C1 is 1.99 pF at tt against the 0.72 pF of the filter's own capacitor and wiring. The bench now
   takes C1, R2, C2, R3 and C3 from that run, as the loop model does, and the margin from the
   filter's state equations with the pump's and the vco's gains and the sampling delay. The margin
   fell from 56.25 to 51.92 degrees at tt and from 53.51 to 47.73 at fast (``signoff sim
   signoff/hulver.toml loop --corner tt,fast``).

CI
--

CPU sampler ended by a quoted command line
   The sampler that times CI's processes read each /proc command line as a Tcl list, so a command
   whose arguments held quotes ended it with "list element in quotes followed by ..." and CI
   failed without a CPU table. It now splits the command line at its NUL bytes, with a test of
   such a line.

Test scratch beside the sources
   tcltest's makeDirectory works in the current folder unless a temporary folder is configured,
   and a test folder named like a source folder removed that folder on cleanup. tests/all.tcl now
   puts the tests' scratch under build/tcltest.
