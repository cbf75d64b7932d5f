# hulver-synth

hulver-synth is a 916.0 MHz integer-N charge-pump frequency synthesizer for IHP SG13G2, built on
sg13_lv devices for a supply of 1.08 to 1.32 V and -20 to 85 C. It clocks the transmitter of a
battery-powered sensor node in the 915 MHz ISM band. A 28.625 MHz reference is multiplied by 32
through a CML divide-by-4 prescaler and a divide-by-8 counter. Every analog block is designed at
transistor level as an xschem schematic on the kit, and the counter is SystemVerilog synthesised
onto the kit's standard cells.

```
make         # netlists, the counter, the drawn core and the whole-loop lock at tt
make test    # the Tcl measurement tests and signoff run on both configurations
```

Both need the chip machine's tools and the kit under PDK_ROOT (Building and testing, below).

Two choices set the design apart. The loop starts phase-aligned: the prescaler and the counter are
held in reset and released by a start timer on the reference, so the first feedback edge comes
within a VCO cycle of its reference edge and the loop has only a frequency error of at most half a
band step to remove. And every bias current is a temperature-flat voltage over an rppd resistor of
the loop filter's kind, so the pump current times the filter's zero resistor holds over process and
temperature.

```
                  band1, band0
                        |
   vtune     +----------v-----------+   lo_p, lo_n (transmitter)
 +---------->| vco_core  +  coil    |-------------+--------------------->
 |           | 10 nH off the core   |             |
 |           +----------------------+             v
 |                                         +-------------+ 229 MHz +----------+  clk  +-----------+
 |                                         | prescaler   |-------->| cml2cmos |------>| counter   |-- fb --+
 |                                         | CML /4      |   CML   +----------+       | /8, start |        |
 |                                         +------^------+                   ref ---->| timer     |        |
 |                                                +------------------ start ---------+-----+-----+        |
 |   +-------------+  vcp  +--------------------+  up, dn  +-------------------+            |              |
 +---| loop_filter |<------| cp (+ cp_amp)      |<---------| pfd               |<--- ref    |              |
     | 3rd order   |<------| current steering,  |          | NAND, reset delay |<---------------- fb -----+
     +-------------+  vc2  | precharge to vpre  |          +-------------------+<-- start --+
                           +--------------------+
   bias: bandgap-derived V/R currents to every block; en low powers all down, vpre holds the filter
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs the synthesizer; low powers it down, with the filter held near vpre. Hold en low until vdd is within 1.08 to 1.32 V. Only en resets the start timer, and with en tied to vdd the VCO can fail to start. |
| ref | in | 28.625 MHz reference, CMOS levels |
| band1, band0 | in | static band select; a high bit switches tank capacitance in, so code 0 is the highest band |
| lo_p, lo_n | out | the tank, 916.0 MHz when locked, for the transmitter |

## Blocks

| cell | function |
|---|---|
| bias | current-mode bandgap (pnpMPA, rppd) with start-up and power-down, five V/R output currents, vpre = vdd - 0.6 V with its driver, hold capacitor and standby source |
| vco_core | NMOS cross-coupled pair with a 2 mA tail mirrored 10:1 through a 6 kHz filter that is bypassed until start, sg13_lv PMOS varactors, a two-bit cap_cmim band bank; drawn in Magic (layout/vco_core.tcl) |
| coil (models/coil.spice) | lumped 10 nH differential coil, Q 10 at 916 MHz, centre tap to vdd, outside the core |
| prescaler | two static CML divide-by-2 stages with tails, AC-coupled clocks, held in reset until start |
| cml2cmos | differential pair to a rail-to-rail clock for the counter |
| ref_input | NAND with en and a driver: the reference reaches the counter and the pfd only while en is high |
| counter | divide-by-8 and the start timer, rtl/counter.sv synthesised onto sg13g2_stdcell |
| pfd | NAND tri-state phase-frequency detector with reset delay, held reset until start |
| cp, cp_amp | current-steering pump whose idle node is held at vcp by a two-stage Miller buffer; precharge switches to vpre |
| loop_filter | C1 0.7 pF, R2 4.5 kohm with C2 98 pF, R3 1.4 kohm into the varactors' input |
| hulver_pll | the top level (cells/hulver_pll.spice): the blocks, and 100 fF a tank side for the wiring outside the drawn core |

## VCO core layout

![VCO core layout](doc/vco_core_layout.png)

The core is 159.1 by 129.3 um (20570 um2) and is mirrored about the tank's axis: the band capacitors
and Cfix along the top under the TopMetal2 ports of the coil, a 68-finger varactor row on each side,
the cross-coupled pair on the axis as one common-centroid row of 20 two-finger units with a dummy at
each end, and the tail below it on the axis as two rows of 20 fingers with the mirror diode beside
them, inside a substrate tie ring. The tail filter fills the bottom: its 10 pF capacitor as eight
cap_cmim plates in two rows of four, the 900 um rhigh resistor as 15 segments in series to their
right, and the bypass switches with the start buffer to their left. Cfix is two antiparallel
halves, so that each tank side carries one bottom plate. `make layout` draws it with the kit's
device generators, adds EXTBlock over the resistor and the nSD that Magic leaves off rhigh, and
extracts it in Magic with the settings of signoff's match. The fingers of each device are then
merged into one instance with ng, as the kit's models expect (scripts/pex_merge.tcl), and every
bench simulates that netlist. signoff's own configuration of the core, signoff/vco_core.toml,
passes DRC and LVS on it and holds its row.

The extracted core carries 208.8 fF of wiring on tank_p and 208.5 fF on tank_n, of which 131 fF
couples to vtune over the varactor arrays and 22 fF to the other side, against the 250 fF a side
that the schematic estimated for all tank wiring. The coil's leads and the feeds to the prescaler
and the transmitter are not drawn and stay at the top level as an estimate of 100 fF a side. The
band plan was re-centred on the extraction (doc/failures.rst): with that estimate at 0, 100 and
200 fF the cover margin is 7.4, 13.5 and 15.3 MHz at slow_mos_fast_rc and 28.6, 18.8 and 9.4 MHz
at fast_mos_slow_rc (`make tune-wiring`, run before the last change of the VCO benches' integration
step).

Only capacitance is extracted. The series resistance of the drawn tank wiring was estimated from
the drawn widths and the kit's typical sheet and cut resistances: about 0.03 to 0.14 ohm from the
coil port to the top plates of Cfix and the band capacitors, 0.28 ohm to Cfix's crossed bottom
plate, 0.6 ohm to the varactor gates (0.3 ohm of it in the gate poly, contacted at both ends), and
6.2 ohm to the pair's drains. Taken as parallel losses at 916 MHz these come to about 36 kohm
across the tank against a loaded Rp of 517 to 569 ohm, which lowers Rp, and with it Q, by about
1.4 to 1.6%. With the tail current fixed, that moves the Leeson estimate up by about 0.2 dB, which is not
in the phase_noise figures below.

## VCO noise

ngspice has no periodic noise analysis, so the VCO's phase noise is an estimate in two terms,
power summed by the phase_noise bench. The first is Leeson's, with the tank's loaded Q from an .ac
sweep, the carrier power from the transient and a noise factor from .noise of the pair at the
oscillator's dc point. The second is the tail current's: its noise density S_I at the offset, from
.noise of the tail current at the dc point with flicker noise, reaches the frequency through the
VCO's sensitivity K_I = df/dI, which two short transients with the tail current 5% below and above
give. The term is K_I^2 S_I / (2 fm^2). The dc-point .noise cannot see it, because there the tail
is common mode.

K_I lies between -5.4 and -7.2 MHz/mA over the corners and is set by the varactors' bias and the
amplitude, which the band plan fixes, so the design lowers S_I instead. The tail's gate sits behind
2.4 Mohm of rhigh and 10 pF of cap_cmim, a pole near 6 kHz, so that the bias's bandgap, its
output mirror and the mirror diode are about 45 dB down at 1 MHz, and the resistor's own noise is
12 to 21 pA/rtHz at the tail. The reference into the core is 200 uA and the mirror 10:1, so that
the filter charges within the VCO's start-up, and a transmission gate shorts the resistor until
start. The tail is 160u/1u, which keeps its own noise near 21 to 23 pA/rtHz. The filter costs
7826 um2 of the core (it grew from 12744 to 20570 um2) and 150 uA of supply. With the landed bias
the tail's term was about -108 dBc/Hz at tt (doc/failures.rst, VCO noise). In the CI run of
Results the tail current's noise is 24.5 to 32.2 pA/rtHz at 1 MHz, and the tail's term stands 7.4
(fast) to 13.5 dB (fast_mos_slow_rc) under the Leeson term.

At 1 MHz the locked carrier is set by the loop rather than by the VCO. The loop bench sums the
VCO's noise, R2 and R3, the pump, an assumed crystal reference and the divider through the loop's
own transfer functions (doc/locked_noise.rst), and the datasheet plots it.

## Results

Every figure below comes from one `.ci/run` in a clean clone of main at commit 2b2edb7 on
2026-12-25, started 03:09 UTC (111 minutes, pinned by taskset to 2 of the machine's cores, beside a
second pinned run of commit bc50db8 on two others, whose benches and netlists are the same), where
`signoff run` ended SIGNOFF PASS on signoff/hulver.toml and on signoff/vco_core.toml.
doc/datasheet.rst is generated from the same run. The benches that hold the VCO core (lock,
model_lock, tune, phase_noise, vco_startup, vco_mismatch, loop, bias_startup, precharge and standby)
simulate its extracted layout with every other block as its schematic; the others simulate
schematics only. Corners are those of the locked limits: tt is tt, 1.2 V, 27 C; slow is ss, 1.08 V,
-20 C; fast is ff, 1.32 V, 85 C; the last two pair each MOS extreme with the opposite passive
extreme. A row's limit holds at every corner unless the row names fewer, and a mismatch row gives
its worst sample.

| row | limit | netlist | tt | slow | fast | fast MOS, slow RC | slow MOS, fast RC |
|---|---|---|---|---|---|---|---|
| lock_typical, lock: mean error over 1.5 to 2.0 us (ppm) | at most 200 | extracted core | 1.2 | 74.3 | 2.3 | 43.4 | 23.5 |
| lock time to 200 ppm, each reference period (us) | no row | extracted core | 1.20 | 0.60 | 0.78 | 1.41 | 0.85 |
| band picked at the bias's vpre | no row | extracted core | 2 | 1 | 2 | 1 | 3 |
| vtune_lock: mean vtune over 1.5 to 2.0 us (V) | 0.3 to 0.85 | extracted core | 0.710 | 0.459 | 0.693 | 0.826 | 0.544 |
| first fb edge after its ref edge (ns) | no row | extracted core | 0.40 | 0.93 | -1.11 | 0.10 | 0.65 |
| vco frequency over the reference period before start (MHz) | no row | extracted core | 903.1 | 918.8 | 923.0 | 902.9 | 907.2 |
| release phase in vco cycles: achieved, target | within 0.2 of target | extracted core | 0.781, 0.8 | 0.201, 0.2 | 0.199, 0.2 | 0.800, 0.8 | 0.797, 0.8 |
| supply_current, locked (mA) | at most 6, tt | extracted core | 5.29 | 4.59 | 6.08 | 5.00 | 5.59 |
| standby current, en low (uA) | no row | extracted core | 1.01 | 0.46 | 11.89 | 11.67 | 0.75 |
| standby_reference: rise with ref resting anywhere (nA) | at most 1000 | extracted core | 0.2 | 0.2 | 3.1 | 3.1 | 0.2 |
| reference_spur (dBc), stretch; read low by the lock run's 35 ps step: at tt the reference settings give -64.2 dBc (Lock run settings) | at most -50 | extracted core | -72.0 | -57.9 | -70.5 | -51.9 | -70.7 |
| tuning_range: cover margin (MHz) | at least 0 | extracted core | 29.9 | 9.9 | 44.5 | 19.7 | 12.9 |
| tuning_monotonic: least slope (MHz/V) | at least 0 | extracted core | 74.1 | 35.2 | 133.7 | 104.9 | 48.9 |
| phase_noise at 1 MHz, Leeson and tail terms summed (dBc/Hz) | at most -118 (stretch -124) | extracted core | -127.7 | -127.7 | -127.6 | -126.8 | -128.5 |
| Leeson term, tail term at 1 MHz (dBc/Hz) | no row | extracted core | -128.0, -139.3 | -128.0, -140.4 | -128.3, -135.7 | -127.0, -140.5 | -129.1, -137.4 |
| K_I = df/dI of the tail (MHz/mA), tail current noise at 1 MHz (pA/rtHz) | no row | extracted core | -5.60, 27.5 | -5.52, 24.5 | -7.20, 32.2 | -5.40, 24.7 | -6.19, 30.8 |
| loaded Q and Rp of the tank (ohm) | no row | extracted core | 8.85, 517 | 9.12, 542 | 9.50, 569 | 9.32, 544 | 8.82, 518 |
| pushing at the lock point (MHz/V) | no row | extracted core | -115.9 | -160.5 | -196.1 | -136.4 | -124.8 |
| locked carrier's phase noise at 1 MHz, linear sum (dBc/Hz) | no row | extracted core | -113.0 | -112.2 | -113.7 | -113.1 | -112.5 |
| vco_startup (ns), both configurations | at most 140 | extracted core | 43.1 | 63.1 | 38.7 | 59.1 | 47.6 |
| vco_startup_mismatch, 5 samples (ns) | at most 140 | extracted core | 53.1 | 67.2 | 54.8 | 92.0 | 49.8 |
| prescaler_mismatch, 5 samples (wrong half periods) | 0 | extracted core | 0 | 0 | 0 | 0 | 0 |
| prescaler_hot_low_supply: tt at 1.08 V, 85 C (wrong half periods) | 0 | extracted core | 0 | - | - | - | - |
| prescaler_slow_hot: ss at 85 C, 1.08 V and 1.32 V (wrong half periods) | 0 | extracted core | - | 0, 0 | - | - | - |
| phase_margin, loop equations with T/2 delay (deg) | at least 45 | extracted core | 52.0 | 54.5 | 48.0 | 48.7 | 52.1 |
| Kvco at vpre (MHz/V) and fc (MHz) | no row | extracted core | 154, 1.67 | 144, 1.48 | 180, 2.00 | 175, 1.89 | 141, 1.55 |
| precharge_start from a cold filter (mV) | at most 50 | extracted core | 3.3 | 27.8 | 4.1 | 8.1 | 23.3 |
| bias_startup (ns) | at most 100 | extracted core | 33.1 | 44.1 | 26.4 | 34.8 | 34.6 |
| cp_mismatch, 20 samples (%) | at most 5 | schematic | 1.14 | 2.92 | 1.95 | 1.37 | 3.17 |
| buffer_stability (deg) | at least 60 | schematic | 68.3 | 74.4 | 63.2 | 68.7 | 68.6 |
| replica_stability (deg) | at least 60 | schematic | 98.1 | 110.3 | 83.9 | 97.5 | 107.0 |
| bias_stability (deg) | at least 60 | schematic | 88.5 | 87.1 | 90.0 | 89.5 | 87.6 |
| vpre_stability, worse of its two loads (deg) | at least 60 | schematic | 68.0 | 67.7 | 68.0 | 70.9 | 65.2 |
| vpre_offset from vdd - 0.6 V, 10 samples (mV) | at most 50 | schematic | 21.3 | 33.0 | 23.5 | 31.4 | 36.6 |
| icp_r2_spread, sigma/mean of 10 samples | at most 0.033 | schematic | 0.017 | 0.020 | 0.016 | 0.016 | 0.018 |
| prescaler_release (ps) | at most 200 | schematic | 9.3 | 12.0 | 4.8 | 6.0 | 10.4 |
| pfd_reset_min, pfd_reset_max (ps) | 120 to 600 | schematic | 254.6 | 382.0 | 192.0 | 191.5 | 384.5 |
| start_timer, en to start (ns) | at most 175 | schematic | 160.0 | 160.2 | 159.9 | 159.9 | 160.1 |
| model_agreement: lock time, model against transistors (%) | at most 15, tt | model against extracted core | 5.78 | - | - | - | - |
| logic_bench: failures of the counter's bench in the loop model | 0 | RTL in the model | 0 | - | - | - | - |
| logic_reset: outputs unknown after reset, synthesised netlist | 0 | kit cell models | 0 | - | - | - | - |
| flow_routed: violations after detailed route | 0 | routed counter | 0 | - | - | - | - |
| flow_setup, flow_hold: worst slack at slow and fast, 5% derate (ns) | at least 0 | routed counter | 1.536, 0.113 | - | - | - | - |

Every row of the specification is built and met in that run, and signoff/pending is empty. The
phase_noise row judges the Leeson and the tail's terms summed; the two rows below it give each term,
and K_I and the tail current's noise that make the second. The standby current at the fast corners is
leakage of the whole IP at ff and 85 C; the 2 uA budget holds for the standby source itself and at
the other corners. The phase noise is an estimate from .noise and the transient, since ngspice has
no periodic noise analysis.

![Lock from enable at tt](doc/datasheet_lock.png)

![Tuning curves](doc/datasheet_tune.png)

Both plots come from the CI run above (doc/datasheet.rst has them with their captions).

The supply and temperature crossings of the locked corners (ff at 1.08 V and 85 C, ss at 1.32 V and
85 C, ff at -20 C, and tt at both supply ends and both temperature ends) are in doc/crossings.rst,
from the steps of `make crossings`, which runs every bench but the whole-loop lock once at each
crossing, outside CI. Its last run started on 2026-12-24 18:14 UTC on the tree of commit ee62a7d,
whose netlists are those of b52c4a8, with the VCO's tail filter in place; its commands were those of
the Makefile, run three commands at a time with up to two decks each where the Makefile runs one
command or two decks at a time. phase_noise, the Leeson term and the tail's summed, reads -126.5 to
-128.7 dBc/Hz over the crossings against its -118 and the stretch -124. The phase margin by the loop
bench's present method is at least 48.2 degrees (tt_1v32_85c), and every row judged at every corner
holds at every crossing. model_agreement, which the specification judges at tt alone, reads 18.4% at
slow_1v32_85c and 27.9% at tt_1v08_m20c against its 15%, and 0 to 14.4% at the other five. These
are records beyond the row's conditions, and the table marks them missed. The lock time that the
model and the transistors are compared on is the end of the last span of one reference period's vco
cycles, counted back from the end of the run, whose mean error exceeds 200 ppm, and it is read once
a reference period (34.9 ns, 2.8% of a 1.25 us lock). Where the loop's tail lingers near 200 ppm, a
small difference in the settling moves that end by several periods; in an earlier run (at c62960f)
the transistors' error at fast_1v32_m20c stayed between 190 and 260 ppm from 1.26 to 1.64 us. The
traces of the two crossings missed in this run were not read.

An earlier run had found the prescaler's second stage losing half periods at tt, 1.08 V, 85 C and
ss, 1.32 V, 85 C; the fix is in doc/failures.rst (prescaler second stage at the hot crossings), and
those crossings, with ss at 1.08 V and 85 C, are now rows of the configuration
(prescaler_hot_low_supply, prescaler_slow_hot).

The whole-loop lock bench also ran once at each crossing, outside `make crossings`
(`signoff sim signoff/hulver.toml lock --corner CORNER --at ... --samples 0 -j 1`, one run to a
core, on the netlists of commit b52c4a8 with the extracted core). The first five rows are from runs
started 2026-12-24 20:47 UTC, the last two from runs started 22:28 and 22:40 UTC, one after the
other on a core of its own beside a CI run that a reset of the machine cut off:

| crossing | lock error (ppm) | lock time (us) | band | vtune_lock (V) | supply current (mA) | reference spur (dBc) |
|---|---|---|---|---|---|---|
| fast_1v08_85c | 8.9 | 1.02 | 2 | 0.452 | 5.77 | -70.8 |
| slow_1v32_85c | 27.7 | 1.13 | 1 | 0.791 | 4.75 | -51.2 |
| fast_1v32_m20c | 98.8 | 1.23 | 3 | 0.834 | 6.24 | -55.1 |
| tt_1v08_m20c | 43.7 | 0.99 | 2 | 0.550 | 5.23 | -59.8 |
| tt_1v08_85c | 33.2 | 1.27 | 2 | 0.642 | 5.06 | -61.9 |
| tt_1v32_m20c | 8.8 | 1.16 | 2 | 0.790 | 5.48 | -66.1 |
| tt_1v32_85c | 46.2 | 1.27 | 1 | 0.649 | 5.34 | -54.0 |

The lock rows (at most 200 ppm), vtune_lock (0.3 to 0.85 V) and the stretch spur (at most -50 dBc)
hold at every crossing. Their margins are thinnest at fast_1v32_m20c, where the loop picks band 3
and settles with vtune_lock 16 mV inside its upper limit and the error at 99 ppm, and at
slow_1v32_85c for the spur (1.2 dB). The supply current is judged at tt alone; at ff, 1.32 V and -20
C the whole IP draws 6.24 mA against the 6 mA that holds at tt, and 6.08 mA at the fast corner (ff,
1.32 V, 85 C) in the CI run of Results. At every crossing the IP draws 0.15 to 0.20 mA more than in
the runs at c62960f, before the tail filter, whose reference costs about 150 uA. None of these runs
is part of the sign-off.

## Loop model

model/hulver_loop.sv is the loop in real-number SystemVerilog around the counter RTL, built by
Verilator (`make model`). The pfd is two flip-flops, cleared a reset pulse after both are set and
held while start is low. The pump adds up times Iup(vcp) and takes dn times Idn(vcp), each a table
over 0 V to vdd, so its compliance is in the model. The filter is its three state equations (C1 at
vcp, R2 to C2, R3 to C3 at vtune), stepped at 1 ps. The vco is a phase integrator over the tuning
curve of the picked band. The precharge holds the filter until start; start's crossing comes a
start delay after its reference edge, the prescaler's clk rises first on a counted vco edge and
then toggles on every second edge a prescaler delay late, and fb leaves the counter a flip-flop's
delay after clk.

| parameter | from |
|---|---|
| c1, r2, c2, r3, c3 | .ac at 1 MHz with vcp, vc2 and vtune each held by a source, the idle pump on vcp and the vco of the picked band on vtune |
| pump table | dc sweeps of vcp from 0 V to vdd, idle and with up or dn held on |
| tune table | the loaded vco of the picked band at vtune 0.2 V to vdd - 0.2 V in 0.1 V steps |
| reset_pulse | up and dn widths when ref and fb rise together |
| start_delay, start_phase, first_toggle, prescaler_delay, fb_delay | the whole loop on transistors: start's crossing after its reference edge, the vco's phase there, the vco edge that first raised clk, and the delays to clk and fb |
| vcp_start, vtune_start | the same run, means over the reference period before start |

The model_lock bench runs these blocks and the whole loop on transistors at tt, each from its own
runs, with the release placed as the lock bench places it. Both run to 1.7 us. The model's phase at
release is then moved until its first fb edge lands within 10 ps of the transistors' (0.3960 ns
against 0.3965 ns), and its lock time is read by the lock bench's own rule. In the CI run above
the transistors locked in 1.210 us and the model in 1.280 us, 5.78% apart against the 15% of
model_agreement. The model reads long for two known reasons (doc/failures.rst): the vco in the
loop runs about 2 MHz below the tuning bench's curve at the same vtune, and the transistors settle
faster after their overshoot than the model does.

The phase_margin row stays on the loop's linear equations: the filter's transimpedance from the
same c1, r2, c2, r3 and c3 at the corner, Icp at vpre from the pump run, Kvco from the vco about
vpre in the picked band, and the sampling delay of half a reference period.

The loop bench also prints the locked carrier's phase noise at 1 MHz and from 10 kHz to 10 MHz,
summed through the same equations from the VCO's own noise (the phase_noise bench's estimate), R2
and R3, the pump while up and dn are both on, an assumed crystal reference and the divider. The
pump's and the divider's terms are estimates from .noise, because ngspice has no periodic noise
analysis, and no row judges the sum. In the CI run of Results it reads -112.2
to -113.7 dBc/Hz at 1 MHz over the corners, against -126.8 to -128.5 for the VCO alone, with the
pump and the reference as the largest terms. doc/locked_noise.rst has the method, its
assumptions and every term at each corner.

`make start-phase` records the model outside CI at every corner (doc/start_phase.rst, run at 952daaf
on 2026-12-25 with the Makefile's command but `-j 1` for its `-j 2`, on a core of its own beside a
clean-clone CI run of the same commit that a reset of the machine cut off; 19.8 CPU-minutes, 1187.6
s user and 5.1 s system). It sweeps the vco's phase at release over one cycle, with vpre at its own
value and 50 mV either side, and then the spreads of Kvco (15% either way), pump current, resistors
and capacitors (10% either way each) at the worst phase. The worst phase sits at one end of the
cycle: where the vco starts below 916 MHz the first fb edge is worst at its earliest, and where it
starts above, at its latest. The lock bench takes that rule. In the model, lock over the phase and
vpre's offset takes 0.64 to 1.69 us from en, with the error over 1.5 to 2.0 us at most 181 ppm
(fast_mos_slow_rc, vpre 50 mV low). Over the spreads the model leaves the 200 ppm of the lock rows
in 10 of the 80 cases, 9 of them with Kvco 15% low, by up to 359 ppm at fast_mos_slow_rc. These
cases go beyond the corners that the specification judges, and the model reads slow against the
transistors at tt, but they say that the loop has little margin left for a Kvco below the corners'.
They are a record, not a row.

## Lock at the worst start phase

Within its own run at each corner the lock bench first runs the loop from en to 185 ns, just past
the release, with the same seed. It reads the vco's phase at start's crossing and the vco's
frequency over the reference period before it, and then shifts ref alone (en stays 0.1 to 1.2 ns
after a ref edge) so that the release falls 0.2 cycle inside the worst end: at phase 0.8 where the
vco starts below 916 MHz and 0.2 where it starts above. It prints the target and the phase
achieved in the run itself and fails where they differ by more than 0.2 cycle; in the CI run above
the largest difference was 0.019 cycle at tt. The lock rows are judged there. They hold at every
corner, so the replica of the release path in ref's way was not built.

## Counter logic and flow

The logic bench (model/logic_bench.sv, `make model`) runs the counter RTL inside the loop model with
the plan's values and counts its failures by check: fb is clk divided by 8 with its rise on every
eighth clk edge after start, start comes at the fifth ref edge after en (with en rising while ref
is low and while it is high), en low in the middle of a count resets both domains, en toggling for
fewer than five edges and a missing reference (held low, then high) leave start low. The same bench
command runs the reset test in Icarus on the synthesised netlist with the kit's cell models
(logic/counter_reset_tb.sv), which counts outputs that are unknown after reset, sampled every
100 ps, and the netlist's own failures.

scripts/flow.tcl takes the counter through the kit's stock OpenROAD flow ($FLOW_HOME, platform
ihp-sg13g2, inputs in flow/) on one thread, and then times the routed design at the slow and the
fast corner one at a time with the 5% derate of flow/counter.sdc (clk at 229 MHz, ref at
28.625 MHz, asynchronous to each other). The platform's extraction rules have one corner, so the
wiring is scaled by 1.11 at slow and 0.89 at fast for max and min RC. The worst setup slack
(1.536 ns, at slow) is on en's 2 ns bound as the ref domain's reset, and the worst hold slack
(0.113 ns) is at fast.

| planted fault (tests/faults/) | slip | caught by |
|---|---|---|
| cp_down_width | the pump's down source at half its width | cp_mismatch |
| filter_value | the filter's R3 drawn ten times too long | phase_margin (29.7 to 37.6 degrees under the fault) |
| vco_core_contact | a missing contact in the core's layout | lvs of vco_core |
| counter_terminal | the clk divider wrapping after seven edges | logic_bench |

## Lock run settings

The whole-loop lock run uses the trapezoidal rule with a 35 ps maximum step, reltol 1e-3 and KLU,
and its start-up noise source stops at 150 ns. `make lock-reference` runs the same bench with Gear
integration at 15 ps and reltol 1e-4, as the first cut did.

At tt the two settings give (lock run from the CI run above; reference from `make lock-reference`
on the tree of commit b52c4a8 on 2026-12-24, whose benches and netlists are those of 2b2edb7, with
`-j 1` on a shared machine; both place the release at the worst phase as the lock bench does):

| figure | lock run | reference | row |
|---|---|---|---|
| freq_error_ppm | 1.2 | 14.4 | lock, lock_typical: at most 200 |
| lock_time_us | 1.196 | 1.161 | none (the 1.5 us of the specification is the start of the window) |
| idd_ma | 5.289 | 5.288 | supply_current: at most 6 |
| spur_dbc | -72.0 | -64.2 | reference_spur, stretch: at most -50 |
| vtune_lock_v | 0.710 | 0.702 | vtune_lock: 0.3 to 0.85 |
| band picked, first_fb_offset_ns | 2, 0.40 | 2, 0.35 | none |
| release phase achieved (target 0.8), vco frequency before start (MHz) | 0.781, 903.1 | 0.786, 903.8 | none |

Band and supply current agree to the printed digits. The lock time is read once a reference period,
and the two differ by one period (34.9 ns). The frequency error differs by 13 ppm: over 1.5 to
2.0 us the loop is still ringing out by tens of ppm, and 25 ppm is 12 ps of phase over the 0.5 us
window, so the figure follows the small differences in the settling. Both runs hold the row with
more than 180 ppm to spare, but the row's margin is read to about 25 ppm, not to the printed
digits. The spur differs by 7.8 dB, more than in the runs of commit c62960f (0.4 dB): it is a
small line read from the same settling window, and here the lock run reads the lower one. The
stretch row reference_spur is therefore read to several dB, and its thinnest corner in the CI run
(-51.9 dBc at fast_mos_slow_rc) was not run with the reference settings. The trapezoidal rule at
35 ps slows the tank by about 0.15% at the same vtune, which the loop takes out with that much more
vtune: the lock run's vtune_lock is 8.7 mV the higher of the two, so it reads that row's upper
margin on the safe side. The reference run took 40.2 CPU-minutes (2411.6 s user, 3.0 s system),
the lock run alone 14.3 (CPU time section).

`make lock-cold` (the same run settings, the filter starting at 0.1 V; its bench run as
`signoff sim signoff/hulver.toml lock_cold --corner tt -j 1` on the tree of commit b52c4a8, 21.3
CPU-minutes) locks at tt with 6.7 ppm, a lock time of 1.196 us, vtune_lock 0.710 V and a spur of
-72.6 dBc, the release placed at phase 0.793 against its target of 0.8.

## CPU time

The clean-clone CI run above took 215.9 CPU-minutes for `make test` (/usr/bin/time: 12886.7 s user
and 69.5 s system) and 110.8 minutes of wall time on its 2 cores for the whole of `.ci/run`. That is
over the budget of 200 CPU-minutes that lets 2 cores finish within 100 minutes, and inside CI's 120
minutes by 9 minutes only. The budget is not met as measured. The run shared the machine with a
second pinned clean-clone run of commit bc50db8 (the same benches and netlists) on two other cores,
which took 217.4 CPU-minutes (12974.4 s user, 71.4 s system, 111.5 minutes for `.ci/run`). Three
benches that did not change since the run at c62960f took more CPU time than in that one: cp 15% and
18% more in the two runs, counter_check 21% and 18%, and pfd as much and 15% more, so part of the
rise is the shared machine; but a clean-clone run of bc50db8 pinned to 6 cores, beside the lock run
alone below, also took 205.3 CPU-minutes (12251.4 s user, 68.2 s system, 42.1 minutes for
`.ci/run`). Against the run at c62960f the benches that the VCO's noise, its tail filter and the
pushing changed grew most: lock by 17.1 CPU-minutes, tune by 7.3, faults by 6.7 (the loop bench
under filter_value now runs the noise sum), loop by 5.3 and phase_noise by 5.0. A cut of that work
is still to be made. `.ci/run` samples every process under build/signoff once a second and prints
the time by bench; processes shorter than a second are missed, so the table sums to less than the
whole. The table is that of the CI run above.

A repeat of the same commit in a fresh clean clone, started 05:02 UTC with the machine otherwise
idle and pinned to 2 cores, ended SIGNOFF PASS on both configurations and took 209.6 CPU-minutes for
`make test` (12508.2 s user, 66.8 s system) and 107.4 minutes for `.ci/run`, also over the budget.
Its figures were not compared with those of Results beyond the verdicts.

| configuration | bench or check | CPU-minutes |
|---|---|---|
| hulver | lock (five corners, each with its band search and its run to the release) | 81.5 |
| hulver | tune | 25.5 |
| hulver | faults (cp at five corners with its 20 mismatch samples each, loop at five corners, and logic, each under its planted fault) | 20.7 |
| hulver | vco_mismatch | 14.2 |
| hulver | model_lock | 13.6 |
| hulver | loop | 12.1 |
| hulver | phase_noise | 9.6 |
| hulver | cp | 9.0 |
| hulver | counter_check | 4.0 |
| hulver | bias_startup | 3.6 |
| vco_core | vco_startup | 3.6 |
| hulver | vco_startup | 3.5 |
| hulver | prescaler_start | 2.8 |
| hulver | pfd | 1.3 |
| hulver | buffer | 1.2 |
| hulver | precharge | 1.0 |
| hulver | standby | 0.4 |
| hulver | flow | 0.3 |
| vco_core | drc | 0.3 |
| hulver | bias_mismatch | 0.2 |
| hulver | vpre_loop, cells, bias_loop; vco_core faults, cells | under 0.1 each |
| all | sampled | 208.6 |

The lock run alone at tt (`signoff sim signoff/hulver.toml lock --corner tt -j 1` at commit bc50db8
on 2026-12-25, started 02:03 UTC on a core of its own beside a clean-clone CI run of the same commit
pinned to 6 other cores, timed by /usr/bin/time) took 14.3 CPU-minutes (856.4 s user, 1.7 s system),
its band search and its run to the release included. It printed the figures of the Results run to
the digits of the Lock run settings table, with freq_error_ppm 1.186 against 1.173 and the shift of
ref 0.2414 against 0.2423 ns.

## Building and testing

`make` netlists every schematic, synthesises the counter and runs the lock bench at tt.
`make model` builds the loop model and the logic bench with Verilator under build/model.
`make layout` draws the VCO core and writes its GDS and merged extraction under build/. `make test`
runs the Tcl measurement tests and `signoff run` on each configuration in signoff/, side by side.
`.ci/run` does what CI does: it installs the Debian packages the project uses, checks for the chip
machine's tools (ngspice, xschem, Yosys, Icarus, Verilator, OpenROAD with its flow in FLOW_HOME,
Magic, Netgen, KLayout, tclsh with tcllib and tcltest, signoff, a Python with the klayout module)
and the kit under PDK_ROOT, prints signoff/pending, calls `make test` and prints its CPU time by
bench.

The project needs `signoff`, the sign-off tool of the machine, which judges what the project builds
and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which holds every
row not yet met and every part of the specification not yet built, each with its reason and best
figure.

While designing, one bench at one corner runs with
`signoff sim signoff/hulver.toml BENCH --corner tt`. Longer runs outside CI are make targets:
`lock-reference`, `lock-cold` (the lock from a filter left at 0.1 V by a cold supply), `lock-supply`
(the lock through a bond wire with a supply sag after lock, doc/lock_supply.rst),
`tune-wiring`, `crossings` and `start-phase` (the loop model's records). `make flow` runs the
counter's flow bench alone, and `make datasheet RUN=CLONE` writes doc/datasheet.rst from a
finished CI run in a clean clone; it draws its plots with gnuplot (Debian package gnuplot-nox),
which `.ci/run` does not install, since CI does not write the datasheet.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the bench that covers it.
- doc/failures.rst: design failures met, with their causes and fixes.
- doc/crossings.rst: every row's figure at the supply and temperature crossings.
- doc/start_phase.rst: the loop model's lock over the phase at release, vpre's offset and the
  spreads, at every corner.
- doc/lock_supply.rst: the VCO's supply pushing and the lock through a bond wire with a supply step.
- doc/locked_noise.rst: the locked carrier's phase noise, its terms at every corner and what the
  sum assumes and leaves out.
- doc/datasheet.rst: the datasheet with its plots, generated by scripts/datasheet.tcl from a
  finished clean-clone CI run (`make datasheet RUN=/path/to/clone`).
