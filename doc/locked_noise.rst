Phase noise of the locked carrier
=================================

Inside the loop bandwidth (crossover 1.5 to 2.1 MHz over the corners) the carrier's phase noise is
set by the loop and not by the VCO alone. The loop bench (scripts/loop.tcl, procedures in
scripts/carrier_noise.tcl) sums it at each corner as a linear noise model. It uses the loop's own
elements as the bench measures them for the phase margin: Icp, Kvco, C1, R2, C2, R3 and C3 at
1 MHz, N = 32, fref = 28.625 MHz and the sampling delay of half a reference period. The open-loop
gain is

   G(f) = (Icp / 2 pi) Z(f) (2 pi Kvco / j 2 pi f) / N, times exp(-j pi f / fref)

where Z is the pump's transimpedance to vtune from the filter's state equations
(loop::impedance). Every source is taken as independent, and the terms are summed in power.
L(f) is the single-sideband level, half the phase noise density.

Noise model
-----------

.. list-table:: Terms of the sum
   :header-rows: 1
   :widths: 14 40 36

   * - Term
     - Source
     - Transfer to the output's phase
   * - VCO
     - phase_noise::measure and phase_noise::spectrum: the Leeson estimate with the tail current's term, in the band that the loop bench's own search picked
     - \|1 / (1 + G)\|^2
   * - R2, R3
     - 4kTR at the corner's temperature, R as measured
     - \|H\|^2 (Kvco / f)^2 \|1 / (1 + G)\|^2
   * - Pump
     - .noise of the current out of cp's vcp pin with up and dn on, times the reset pulse over the reference period
     - (2 pi / Icp)^2 N^2 \|G / (1 + G)\|^2
   * - Reference
     - an assumed crystal oscillator (below)
     - N^2 \|G / (1 + G)\|^2
   * - Divider
     - cml2cmos's edge jitter from .noise and its slew, and a stated jitter for the prescaler's last latch and the counter's flip-flop
     - N^2 \|G / (1 + G)\|^2

H is the transfer from a noise voltage in series with the resistor to vtune, with the pump's
current held. From the filter's state equations it is Y2 Z for R2 and -(j w C1 + Y2) Z for R3,
where Y2 = j w C2 / (1 + j w R2 C2). At 1 MHz C2 nearly shorts vc2, so R2's noise reaches vcp and
vtune almost whole, and R2 is the largest passive term there.

The pump deck holds vcp at vpre (the loop bench's operating point) with a source and reads the
noise through a 0 V source in series with cp's vcp pin, whose current a unit transresistance turns
into the output voltage that .noise needs. The filter's own noise flows into the holding source
and is not counted twice. The deck contains the bias, cp, cp_amp and the filter as the pump deck
does. The fraction of each period in which both sources conduct is the reset pulse over the
period. The pulse is the mean width of up and dn at half the supply for the second of two pairs of
coincident ref and fb edges, from a 10 ns run of the pfd cell with the pfd bench's 10 fF loads.

The divider's timing noise comes from the pair output of cml2cmos (xconv.net3), whose rising edge
sets clk's. An 11 ns run of the prescaler and cml2cmos, driven from a sine of the picked band's
frequency and amplitude on either side of vdd, gives that node's rising slew and the prescaler
output's common mode. .noise of cml2cmos with both inputs at that common mode then gives the
node's voltage noise density S_v from 1 kHz to 100 GHz, and S_t = S_v / slew^2. fb samples this
timing noise once a reference period, so its level at fb is

   L(f) = (2 pi fref)^2 (S_t(f) + (2 / fref) integral of S_t from fref / 2 up) / 2

The second term is the wideband noise folded by the sampling. The prescaler's last latch and the
counter's output flip-flop add 200 fs rms of white jitter. That figure is stated, not simulated.
sqrt(2kT/C) over the slew of the prescaler's differential output is about 170 fs for 30 fF a side
at 3.1 V/ns (tt), and a 20 fF CMOS node at 40 V/ns adds about 10 fs.

The reference is assumed to be a crystal oscillator with a floor of -150 dBc/Hz and a 1/f corner
at 10 kHz (-140 dBc/Hz at 1 kHz, -147 dBc/Hz at 10 kHz), a typical figure for a small crystal
oscillator or TCXO near 26 to 30 MHz. The reference term follows that assumption one for one in dB.
Both figures are variables of scripts/carrier_noise.tcl, and the bench prints them in its notes.

Results
-------

The figures below come from the loop bench of the clean-clone CI run of the README's Results
(commit 2b2edb7, started 2026-12-25 03:09 UTC), whose benches that hold the VCO core simulate its
extracted layout with every other block as its schematic. No row judges them.

.. list-table:: L at 1 MHz offset (dBc/Hz)
   :header-rows: 1
   :widths: 18 9 9 9 9 9 9 9 9

   * - Corner
     - VCO alone
     - VCO
     - R2
     - R3
     - Pump
     - Reference
     - Divider
     - Locked
   * - tt
     - -127.7
     - -130.8
     - -124.3
     - -129.1
     - -116.8
     - -118.1
     - -120.9
     - -113.0
   * - slow
     - -127.7
     - -130.0
     - -124.3
     - -129.2
     - -114.8
     - -118.4
     - -121.6
     - -112.2
   * - fast
     - -127.6
     - -132.4
     - -124.3
     - -129.2
     - -118.4
     - -117.9
     - -121.6
     - -113.7
   * - fast_mos_slow_rc
     - -126.8
     - -131.3
     - -123.3
     - -128.2
     - -117.6
     - -118.3
     - -119.9
     - -113.1
   * - slow_mos_fast_rc
     - -128.5
     - -130.7
     - -125.3
     - -130.1
     - -115.4
     - -117.8
     - -122.8
     - -112.5

.. list-table:: Inputs of the sum from the same runs
   :header-rows: 1
   :widths: 18 12 12 14 14 14 12

   * - Corner
     - Crossover (MHz)
     - Reset pulse (ps)
     - Both on (% of period)
     - Pump noise at 1 MHz (pA/rtHz)
     - cml2cmos slew (V/ns)
     - cml2cmos jitter (fs rms)
   * - tt
     - 1.67
     - 241.9
     - 0.69
     - 51.3
     - 2.80
     - 620
   * - slow
     - 1.48
     - 356.2
     - 1.02
     - 48.0
     - 3.17
     - 591
   * - fast
     - 2.00
     - 183.0
     - 0.52
     - 54.9
     - 2.64
     - 550
   * - fast_mos_slow_rc
     - 1.89
     - 182.4
     - 0.52
     - 51.0
     - 2.38
     - 713
   * - slow_mos_fast_rc
     - 1.55
     - 359.5
     - 1.03
     - 52.5
     - 3.56
     - 471

The locked carrier reads -112.2 to -113.7 dBc/Hz at 1 MHz, 13.7 to 16.0 dB above the VCO alone. At
1 MHz the pump and the assumed reference lead, followed by the divider and R2. In band the pump
leads: at tt the locked carrier is -105.9 dBc/Hz at 10 kHz (pump -107.1) and -112.9 dBc/Hz at
100 kHz (pump -115.1). Most of the pump's noise at 1 MHz comes from the replica's current source and
its mirror (xm16 and xm19 of cp), which set the up source's current. The jitter column is the rms
of cml2cmos's timing noise above fref / 2, which the sampling folds into every offset. The VCO
alone agrees with the phase_noise bench's own pn_1mhz_dbc of the same run at every corner, to the
printed digits (-127.65 dBc/Hz at tt). Below about 100 kHz the VCO alone rises faster than 1/f^3:
the bias's flicker noise reaches the tail through the 6 kHz filter, whose attenuation falls
towards low offsets (-101.5 dBc/Hz at 100 kHz and -58.6 at 10 kHz at tt). The loop takes that
out: the VCO's term in the locked carrier is -134.3 dBc/Hz at 10 kHz.

What the sum assumes and leaves out
-----------------------------------

ngspice has no periodic noise analysis. The pump and the divider are clocked circuits, so their
noise here is an estimate from .noise at a dc operating point. The pump's noise is that of its
steady on state, averaged over the period by the on fraction. The switching edges, the charge
that the switches inject, noise folded by the pump's sampling and the idle pump's own noise are
left out. The divider's noise is the steady-state noise of a node that crosses in about 0.3 ns,
which probably reads high. The reset pulse of the second coincident pair is 13 ps shorter at tt
than the first pair after release that the pfd bench measures (241.9 against 254.6 ps in the same
run).

R2 and R3 are the kit's rppd. In lock they carry no dc current, and the 1/f noise of the rppd
model (r3_cmc) scales with the current, so only their thermal noise remains. In the pump deck's
.noise, R2's 1/f term is 16 orders of magnitude below its thermal term. The capacitors are
noiseless.

The pfd's own noise, the jitter of ref_input, supply and substrate noise, and noise that reaches
vtune from outside the filter (the varactors' leakage) are left out. Kvco and the elements are
small-signal values about vpre in the picked band, while the lock bench's vtune_lock in the CI
run of the README lies from 0.03 V below vpre (fast) to 0.11 V above it (tt). The loop is taken as
linear, and the sampling delay as a pure phase lag.

Run time
--------

The loop bench passes its own band search to phase_noise::measure, so the search runs once. The
phase_noise bench is unchanged. At tt with --schematic the loop bench took 107.6 and 129.7
CPU-seconds before these additions (at commit b8c85b0) and 157.4 and 170.0 CPU-seconds after
(user and system time by /usr/bin/time, on a shared machine whose load changed between the runs).
Most of the increase is the two df/dI transients of phase_noise::measure (about 22 CPU-seconds
each). The divider's transient takes about 2 CPU-seconds and the small-signal decks under one each.
The bench also runs under the filter_value fault at every corner, so CI spends the increase ten
times over, about 8 to 9 CPU-minutes.
