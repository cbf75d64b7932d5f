Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. The table keeps each fault that was shown, with its failing case, how serious it is,
the fix, and the bench or run that covers it. Benches run at all five locked corners in
``signoff run signoff/hulver.toml``; where a row is still open, signoff/pending says so with its
best figure.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The VCO's tuning input sat behind R3 as part of C3 and pulled the C1 pole down to about
       1.6 fc; with the T/2 sampling delay the margin came to 33.7 degrees at tt.
     - serious
     - The tuning input is C3 and counts against C1. Icp 0.5 mA, Kvco 150 MHz/V at lock, fc
       1.6 MHz, C2/C1 about 20, R3 pole at 16 fc or above, about 104 pF of cap_cmim in all.
     - ``loop`` bench (row phase_margin), printing fc_mhz and gain_ratio.
   * - R2
     - Icp from a constant-gm reference goes as 1/(beta R^2); with the Kvco spread the product
       Icp Kvco spans 0.4 to 2.5 of nominal, and at fast the margin falls to 27 to 35 degrees.
     - serious
     - Every bias current is a temperature-flat voltage over an rppd of R2's kind (bias cell), so
       Icp R2 holds; vpre follows vdd - 0.6 V, so the varactor bias at lock is the same at every
       supply.
     - ``cp`` bench (icp_ua), ``tune`` bench (kvco_mhz_per_v), ``loop`` bench (gain_ratio).
   * - R3
     - A start 20 MHz and 4.4 ns off leaves a mean error of 263 to 461 ppm over 1.5 to 2.0 us at
       the slow passive corner.
     - serious
     - The prescaler and counter are held in reset and released by a start timer on ref (fifth
       ref edge after en), so the first fb edge comes within one VCO cycle; bands are about 20 MHz
       apart (vco_core band bank).
     - ``lock`` bench at every corner (rows lock_typical and lock); the model's sweep of start
       errors waits for the loop model.
   * - R4
     - The first pulses drive vcp from -0.09 to 1.18 V, past the pump's compliance.
     - serious
     - The start errors of R3; pump, buffer and tuning curve characterised from 0 V to vdd.
     - ``lock`` bench prints vcp_min_v and vcp_max_v after start; ``tune`` sweeps 0 V to vdd;
       the model's pump limit waits for the loop model (row model_agreement).
   * - R5
     - Three corners cancel the worst case of tuning coverage: at cap wcs with ff and 1.32 V the
       top band ends below 945 MHz, at cap bcs with ss and 1.08 V the bottom band starts above
       890 MHz.
     - serious
     - Two more locked corners (fast_mos_slow_rc, slow_mos_fast_rc); bands span about 840 to
       1000 MHz at tt.
     - ``tune`` bench (row tuning_range) at all five corners.
   * - R6
     - An NMOS or PMOS input pair alone leaves cp_amp a dead band from 0.46 to 0.65 V at 1.08 V,
       ss, -20 C.
     - serious
     - Complementary input pairs in weak inversion, summed through mirrors (cp_amp).
     - ``buffer`` bench (offset_mv over 0.3 to 0.85 V) and ``cp`` bench at the slow corners.
   * - R7
     - With en low every bias current is off, so the filter drifts with leakage and a start from
       0 V is 75 MHz off.
     - serious
     - A standby source of at most 2 uA holds vpre while en is low (bias cell).
     - ``lock`` bench from the en-low operating point (vtune_start_v, standby_ua);
       ``bias_startup`` (standby_ua).
   * - R8
     - The buffer bench left out the pump that sets the amplifier's output pole, and bias_startup
       left out the mirror gates and the filter.
     - serious
     - The buffer bench holds cp; bias_startup holds every biased cell and the filter.
     - ``buffer`` and ``bias_startup`` benches.
   * - R9
     - The whole loop with the counter's cells is about 500 MOS, so a 2.0 us run exceeds the
       default 30 minutes.
     - minor
     - The lock bench may take 60 minutes; its CPU time at tt is recorded in the README.
     - ``lock`` bench.
   * - R10
     - The phase-noise budget quoted 27 C only.
     - minor
     - The budget gives -125.9 dBc/Hz at 85 C.
     - ``phase_noise`` bench at the fast corners (85 C).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a cold supply the standby source has charged the filter only to about 0.1 V when en
       rises, and C2 behind R2 reaches only a quarter of the way to vpre before start.
     - serious
     - While start is low the pump ties both vcp and C2's top plate (vc2) to vpre, and the bias
       drives vpre through a follower that steers a 60 um PMOS, which sources over 1 mA while vpre
       is far below its level. From a filter at 0.1 V, vcp, vc2 and vtune are within 2 mV of
       vdd - 0.6 V 130 to 140 ns after en at tt and within 26 mV at slow (corner sweep of the
       ``precharge`` bench), and the whole loop started from that cold filter locks at tt with a
       mean error of 6.7 ppm over 1.5 to 2.0 us (``lock_cold`` bench on the netlists of b52c4a8,
       release at the worst phase).
     - ``precharge`` bench (row precharge_start); the cold lock run is a make target outside CI.
   * - 2
     - While held, the first prescaler stage rests at vdd and vdd - 0.3 V, so the second stage's
       coupled clock swings between 0 and -0.6 V after release; toggles are added and lost.
     - serious
     - While start is low the second stage's clock gates are held about 0.17 V above and 0.2 V
       below their bias by currents from the tail bias, so that they are centred once the first
       stage toggles. A scratch run without the offsets showed extra output edges at tt, slow and
       fast.
     - ``prescaler_start`` bench (row prescaler_release, met at all five corners).
   * - 3
     - One start phase per corner; the start flop, prescaler, cml2cmos and counter delays were
       left out of the 1.1 ns start error.
     - serious
     - The lock bench raises en just after a ref edge. The phase that the model finds worst
       waits for the loop model.
     - ``lock`` bench; the search of the worst ref phase is listed in signoff/pending.
   * - 4
     - The bandgap's amplifier had no stability bench, and bias_startup took the first crossing of
       90%, so ringing passed.
     - serious
     - A bias_loop bench breaks the loop at the amplifier's inputs with every mirror gate
       attached; bias_startup times the last entry into a band of 10% around the final value.
     - ``bias_loop`` (row bias_stability) and ``bias_startup`` benches.

Findings after the first cut
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The first fb edge is late on its ref edge by the release latency (start flip-flop,
       prescaler release, cml2cmos and the counter's flip-flop), which ref's path does not have.
     - serious
     - The lock bench prints first_fb_offset_ns. The loop model takes start's delay, the vco edge
       that first raises clk and the divider's delays from the transistors at each corner, and
       ``make start-phase`` sweeps the vco's phase at release over one cycle with vpre 50 mV
       either side (doc/start_phase.rst). The replica of the release path is not built: it is
       the fix to take if the lock rows fail at the worst phase.
     - ``lock`` bench at every corner at the worst phase (first_fb_offset_ns, start_phase);
       ``start_phase`` bench outside CI.
   * - R12
     - The VCO's phase at release is unknown to the model, so the lock bench cannot be placed at
       the model's worst start phase and model_agreement can fail by chance.
     - serious
     - The lock bench runs from en to just past the release with the same seed, reads the vco's
       phase at start's crossing, and shifts ref alone so that the release falls 0.2 cycle inside
       the end that the model finds worst: the first fb edge at its earliest where the vco starts
       below 916 MHz, at its latest where it starts above. It prints the target and the achieved
       phase and fails where they differ by more than 0.2 cycle. model_lock places its own
       transistor run the same way and runs the model with its first fb edge within 10 ps of the
       transistors'.
     - ``lock`` bench at every corner (start_phase, start_phase_target); ``model_lock`` bench
       (row model_agreement).
   * - R13
     - Six whole-loop runs of 27 CPU-minutes each do not fit 2 cores in CI's 120 minutes.
     - serious
     - The lock run uses the trapezoidal rule with a 35 ps step, reltol 1e-3 and KLU, checked at tt
       against the earlier settings, which ``make lock-reference`` keeps. The configurations run
       side by side in ``make test``.
     - README's table of CPU-minutes from a clean-clone CI run; doc/failures.rst (lock run time).
   * - R14
     - The schematic's 250 fF of tank wiring a side is more than a compact core extracts, so the
       band plan moves on extraction.
     - serious
     - vco_core is drawn (layout/vco_core.tcl), its wire loads are gone, the wiring outside the core
       is a stated 100 fF a side at the top level, Cfix is two antiparallel halves, and the band
       plan is re-centred on the extracted core.
     - ``tune`` bench on the extracted core at the five corners (row tuning_range); README
       (extracted wiring against the estimate).
   * - R15
     - The band was picked at an ideal vdd - 0.6 V, while the bias holds vpre only within 50 mV.
     - serious
     - The band search drives vtune from the bias's own vpre in the same netlist and corner; vpre's
       offset with mismatch is a row. The model's start sweep moves the precharged voltages 50 mV
       either side, the row's limit.
     - ``lock`` bench (vpre_v, band_pick); ``bias_mismatch`` bench (row vpre_offset);
       ``start_phase`` bench outside CI (doc/start_phase.rst).
   * - R16
     - At 1.32 V the lock point could leave 0.3 to 0.85 V.
     - minor
     - The lock bench prints vtune_lock_v, the mean of vtune over 1.5 to 2.0 us.
     - ``lock`` bench at every corner (row vtune_lock).
   * - R17
     - The vpre driver is a feedback amplifier without a stability row, and its load falls from
       the filter to its own node at start.
     - minor
     - A bench breaks its loop at the drive gate at both loads. It had 52.1 degrees after start at
       slow_mos_fast_rc, so the hold capacitor on vpre grew from 5 to 22 pF.
     - ``vpre_loop`` bench (row vpre_stability).
   * - R18
     - Magic writes rppd without EXTBlock and needs 'bar 0'.
     - minor
     - ``make layout`` adds EXTBlock over the core's rppd with scripts/extblock.py, and the
       layout script draws its resistor with bar 0.
     - ``signoff run signoff/vco_core.toml`` (drc and lvs).

Findings on the signed-off design
---------------------------------

A later review read the signed-off design: its netlists, the extracted core, the benches and
their scripts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The phase-noise estimate ran .noise at the oscillator's dc point, where the tail, its
       mirror and the filter resistor are common mode and add nothing. In the running
       oscillator the tail current's noise moves the frequency through K_I, and with the landed
       bias that term alone was about -108 dBc/Hz at tt.
     - serious
     - The phase_noise bench measures K_I from two transients with the tail current 5% either
       side and the tail current's noise density with flicker from .noise, and power sums
       K_I^2 S_I / (2 fm^2) with the Leeson estimate. The tail's gate now sits behind 2.4 Mohm
       and 10 pF, bypassed until start, from a 200 uA reference at 10:1, and the tail is
       160u/1u (doc/failures.rst, VCO noise).
     - ``phase_noise`` bench at every corner (rows phase_noise, phase_noise_stretch), printing
       k_i_mhz_per_ma, tail_noise_pa and both terms; doc/crossings.rst.
   * - R22
     - The datasheet showed the VCO's phase noise where a user gets the locked carrier, which at
       1 MHz the loop sets, with R2, R3 and the pump above the VCO.
     - serious
     - A linear noise sum of the locked loop with the loop bench's own elements: the VCO with
       its tail term, R2 and R3, the pump's .noise with up and dn on weighted by the reset
       pulse, an assumed crystal reference and the divider's edge jitter (doc/locked_noise.rst).
       No row.
     - ``loop`` bench at every corner (pn_locked_1mhz_dbc and its terms); the datasheet's plot
       from 10 kHz to 10 MHz.
   * - R23
     - The varactors' gates are the tank, at vdd through the coil, so the supply pushes the
       frequency by about Kvco, and every bench had an ideal supply.
     - serious
     - The tune bench prints the pushing at the lock point with vdd 20 mV either side and the
       ripple at 28.625 MHz that keeps the reference spur under -50 dBc; the datasheet states
       the worst corner's. ``make lock-supply`` runs the lock at tt through a 1 nH bond wire with
       damped on-chip decoupling and a 20 mV sag after lock (doc/lock_supply.rst). A filtered
       or regulated supply for the tank is a later block.
     - ``tune`` bench at every corner (pushing_mhz_per_v, ripple_50dbc_mv); ``make
       lock-supply``.
   * - R24
     - The datasheet and Results gave the lock run's reference spur (-72.0 dBc at tt) with no
       caveat, and no Ports table said en must be low while vdd rises.
     - minor
     - Both documents state both.
     - No bench; documents only.
