Supply and temperature crossings
================================

Before the corners count as closed, every bench whose rows are judged at the locked corners runs
once more at the crossings below, which move a locked corner's supply or temperature to the other
end of the specification's range (1.08 to 1.32 V, -20 to 85 C). The runs are made outside CI on the
netlists that the configuration names, as CI's are (an extracted layout where it gives one,
schematics elsewhere), without mismatch samples, and are not part of the sign-off.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 14 8 8 10 12 30

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
     - Options
   * - fast_1v08_85c
     - ff
     - 1.08 V
     - 85 C
     - bcs, bcs
     - ``--corner fast --at vdd=1.08``
   * - slow_1v32_85c
     - ss
     - 1.32 V
     - 85 C
     - wcs, wcs
     - ``--corner slow --at vdd=1.32 --at temp=85``
   * - fast_1v32_m20c
     - ff
     - 1.32 V
     - -20 C
     - bcs, bcs
     - ``--corner fast --at temp=-20``
   * - tt_1v08_m20c
     - tt
     - 1.08 V
     - -20 C
     - typical, typical
     - ``--corner tt --at vdd=1.08 --at temp=-20``
   * - tt_1v08_85c
     - tt
     - 1.08 V
     - 85 C
     - typical, typical
     - ``--corner tt --at vdd=1.08 --at temp=85``
   * - tt_1v32_m20c
     - tt
     - 1.32 V
     - -20 C
     - typical, typical
     - ``--corner tt --at vdd=1.32 --at temp=-20``
   * - tt_1v32_85c
     - tt
     - 1.32 V
     - 85 C
     - typical, typical
     - ``--corner tt --at vdd=1.32 --at temp=85``

Results
-------

Each cell holds the figure that signoff sim printed for the row at that crossing. A figure outside
its limit is marked missed in bold, and a run that gave no figure is marked failed, with its cause
listed below the table.

.. list-table:: Rows at the crossings
   :header-rows: 1
   :widths: 18 14 9 9 9 9 9 9 9

   * - Row
     - Limit
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, 85 C
     - ff, 1.32 V, -20 C
     - tt, 1.08 V, -20 C
     - tt, 1.08 V, 85 C
     - tt, 1.32 V, -20 C
     - tt, 1.32 V, 85 C
   * - ``tuning_range`` (``tune.cover_margin_mhz``)
     - at least 0 MHz
     - 22.708
     - 25.471
     - 43.938
     - 14.071
     - 20.717
     - 43.271
     - 43.431
   * - ``tuning_monotonic`` (``tune.slope_min_mhz_per_v``)
     - at least 0 MHz/V
     - 65.377
     - 102.23
     - 108.69
     - 41.105
     - 56.286
     - 89.562
     - 117.1
   * - ``phase_noise`` (``phase_noise.pn_1mhz_dbc``)
     - at most -118 dBc/Hz
     - -127.34
     - -126.54
     - -128.71
     - -128.22
     - -126.7
     - -128.48
     - -127.26
   * - ``phase_noise_stretch`` (``phase_noise.pn_1mhz_dbc``)
     - at most -124 dBc/Hz (stretch)
     - -127.34
     - -126.54
     - -128.71
     - -128.22
     - -126.7
     - -128.48
     - -127.26
   * - ``vco_startup`` (``vco_startup.startup_ns``)
     - at most 140 ns
     - 48.045
     - 68.02
     - 23.362
     - 41.666
     - 65.147
     - 27.264
     - 52.109
   * - ``buffer_stability`` (``buffer.phase_margin_deg``)
     - at least 60 deg
     - 63.62
     - 70.65
     - 62.87
     - 69.72
     - 64.47
     - 67.13
     - 67.07
   * - ``bias_startup`` (``bias_startup.startup_ns``)
     - at most 100 ns
     - 28.699
     - 41.627
     - 23.302
     - 35.987
     - 36.11
     - 30.811
     - 33.595
   * - ``phase_margin`` (``loop.phase_margin_deg``)
     - at least 45 deg
     - 48.4
     - 50.31
     - 51.4
     - 53.34
     - 50.65
     - 52.92
     - 48.16
   * - ``model_agreement`` (``model_lock.lock_error_pct``)
     - at most 15 %
     - 6.75
     - **18.38 missed**
     - 14.4
     - **27.92 missed**
     - 10.92
     - 12.26
     - 0
   * - ``logic_bench`` (``logic.failures``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``logic_reset`` (``logic.unknown_outputs``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``flow_routed`` (``flow.route_violations``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``flow_setup`` (``flow.setup_slack_ns``)
     - at least 0 ns
     - 1.5362
     - 1.5362
     - 1.5362
     - 1.5362
     - 1.5362
     - 1.5362
     - 1.5362
   * - ``flow_hold`` (``flow.hold_slack_ns``)
     - at least 0 ns
     - 0.1128
     - 0.1128
     - 0.1128
     - 0.1128
     - 0.1128
     - 0.1128
     - 0.1128
   * - ``bias_stability`` (``bias_loop.phase_margin_deg``)
     - at least 60 deg
     - 89.97
     - 88.72
     - 88.73
     - 87.63
     - 89.36
     - 87.86
     - 89.25
   * - ``prescaler_release`` (``prescaler_start.half_period_error_ps``)
     - at most 200 ps
     - 10.08
     - 20.69
     - 5.25
     - 8.4
     - 22.09
     - 8.22
     - 7.46
   * - ``precharge_start`` (``precharge.start_error_mv``)
     - at most 50 mV
     - 12.12
     - 10.283
     - 11.574
     - 14.864
     - 10.268
     - 13.051
     - 2.7465
   * - ``pfd_reset_min`` (``pfd.reset_ps``)
     - at least 120 ps
     - 264.49
     - 266.92
     - 176.03
     - 313.09
     - 322.4
     - 208.62
     - 226.53
   * - ``pfd_reset_max`` (``pfd.reset_ps``)
     - at most 600 ps
     - 264.49
     - 266.92
     - 176.03
     - 313.09
     - 322.4
     - 208.62
     - 226.53
   * - ``start_timer`` (``counter_check.start_delay_ns``)
     - at most 175 ns
     - 159.98
     - 160.01
     - 159.88
     - 160.06
     - 160.06
     - 159.94
     - 159.95
   * - ``standby_reference`` (``standby.ref_standby_ua``)
     - at most 1 uA
     - 0.00259
     - 0.000278
     - 0.000184
     - 0.0001879
     - 0.000683
     - 0.0002156
     - 0.000807
   * - ``replica_stability`` (``buffer.replica_margin_deg``)
     - at least 60 deg
     - 76.08
     - 102.67
     - 112.97
     - 107.13
     - 82.78
     - 115.16
     - 94.71
   * - ``vpre_stability`` (``vpre_loop.phase_margin_deg``)
     - at least 60 deg
     - 68.83
     - 71.36
     - 64.08
     - 66.51
     - 70.62
     - 65.56
     - 69.87
   * - ``prescaler_hot_low_supply`` (``vco_mismatch.wrong_half_periods``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``prescaler_slow_hot`` (``vco_mismatch.wrong_half_periods``)
     - at most 0
     - 0
     - 0
     - 0 to 0
     - 0
     - 0
     - 0
     - 0

The rows below are judged over mismatch samples, which were left out (--samples 0). Their benches
ran once without mismatch, so no row judges these figures. A figure outside the limit that every
sample must hold is marked outside in bold, and a statistic's limit is shown for reference only.

.. list-table:: Sampled rows, figures without mismatch
   :header-rows: 1
   :widths: 18 14 9 9 9 9 9 9 9

   * - Row
     - Limit
     - ff, 1.08 V, 85 C
     - ss, 1.32 V, 85 C
     - ff, 1.32 V, -20 C
     - tt, 1.08 V, -20 C
     - tt, 1.08 V, 85 C
     - tt, 1.32 V, -20 C
     - tt, 1.32 V, 85 C
   * - ``cp_mismatch`` (``cp.mismatch_pct``)
     - at most 5 %
     - 1.576
     - 0.549
     - 0.815
     - 1.624
     - 0.999
     - 0.516
     - 0.87
   * - ``vpre_offset`` (``bias_mismatch.vpre_offset_mv``)
     - at most 50 mV
     - 12.483
     - 1.5815
     - 10.625
     - 10.992
     - 14.421
     - 11.126
     - 4.746
   * - ``icp_r2_spread`` (``bias_mismatch.icp_r2_v``)
     - sigma/mean at most 0.033
     - 2.3133
     - 2.3082
     - 2.4257
     - 2.3174
     - 2.2647
     - 2.3781
     - 2.3485
   * - ``prescaler_mismatch`` (``vco_mismatch.wrong_half_periods``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``vco_startup_mismatch`` (``vco_mismatch.startup_ns``)
     - at most 140 ns
     - 58.049
     - 86.044
     - 32.428
     - 46.28
     - 77.658
     - 38.524
     - 68.9

Every run gave its figures.

These rows are judged at fewer corners than the others, each at its corners' own supply and
temperature: ``model_agreement`` at tt (the specification compares model and transistors at
typical); ``logic_bench`` at tt (logic is judged by its own simulators, not at an analog corner);
``logic_reset`` at tt (logic is judged by its own simulators, not at an analog corner);
``flow_routed`` at tt (the flow script runs its own slow and fast timing corners); ``flow_setup`` at
tt (the flow script runs its own slow and fast timing corners); ``flow_hold`` at tt (the flow script
runs its own slow and fast timing corners). Their figures at the crossings are a record of how far
they hold beyond those conditions, and a figure outside the limit is still marked missed and
counted.

The benches whose names begin with lock are the whole loop and were not run at the crossings, so
these rows are not in the table: lock_typical, lock, supply_current, reference_spur, vtune_lock.

Run
---

The table was made by ``make crossings``, started on 2026-12-24 18:14 UTC. For every bench and
crossing it ran ``signoff sim signoff/hulver.toml BENCH OPTIONS --samples 0 -j 1 --out
build/crossings/CROSSING/BENCH``, with the options of the table of crossings, and then ``tclsh
scripts/crossings.tcl table``.
