# hulver-synth

hulver-synth is a 916.0 MHz integer-N charge-pump frequency synthesizer for IHP SG13G2, built on
sg13_lv devices for a supply of 1.08 to 1.32 V and -20 to 85 C. It clocks the transmitter of a
battery-powered sensor node in the 915 MHz ISM band. A 28.625 MHz reference is multiplied by 32
through a CML divide-by-4 prescaler and a divide-by-8 counter. Every analog block is designed at
transistor level as an xschem schematic on the kit, and the counter is SystemVerilog synthesised
onto the kit's standard cells.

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
| en | in | high runs the synthesizer; low powers it down, with the filter held near vpre |
| ref | in | 28.625 MHz reference, CMOS levels |
| band1, band0 | in | static band select; a high bit switches tank capacitance in, so code 0 is the highest band |
| lo_p, lo_n | out | the tank, 916.0 MHz when locked, for the transmitter |

## Blocks

| cell | function |
|---|---|
| bias | current-mode bandgap (pnpMPA, rppd) with start-up and power-down, five V/R output currents, vpre = vdd - 0.6 V and its standby source |
| vco_core | NMOS cross-coupled pair with a 2 mA tail, sg13_lv PMOS varactors, a two-bit cap_cmim band bank |
| coil (models/coil.spice) | lumped 10 nH differential coil, Q 10 at 916 MHz, centre tap to vdd, outside the core |
| prescaler | two static CML divide-by-2 stages with tails, AC-coupled clocks, held in reset until start |
| cml2cmos | differential pair to a rail-to-rail clock for the counter |
| counter | divide-by-8 and the start timer, rtl/counter.sv synthesised onto sg13g2_stdcell |
| pfd | NAND tri-state phase-frequency detector with reset delay, held reset until start |
| cp, cp_amp | current-steering pump whose idle node is held at vcp by a two-stage Miller buffer; precharge switches to vpre |
| loop_filter | C1 0.7 pF, R2 4.5 kohm with C2 98 pF, R3 1.4 kohm into the varactors' input |
| hulver_pll | the top level, blocks only (cells/hulver_pll.spice) |

## Results

All figures are on the schematic netlists (no layout is extracted yet), from one whole
`signoff run signoff/hulver.toml` in a clean clone of main on 2026-12-23 (`.ci/run`, 36 minutes on
8 cores with nothing else running, verdict SIGNOFF OPEN); a second clean run gave the same figures. Corners are those of the locked limits: tt is tt, 1.2 V, 27 C;
slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V, 85 C; the last two pair each MOS extreme with the
opposite passive extreme. A row's limit holds at every corner unless the row names fewer.

| row | limit | tt | slow | fast | fast MOS, slow RC | slow MOS, fast RC |
|---|---|---|---|---|---|---|
| lock_typical, lock: mean error over 1.5 to 2.0 us (ppm) | at most 200 | 32.5 | 82.6 | 14.4 | 47.7 | 12.2 |
| lock time to 200 ppm, each reference period (us) | no row | 0.99 | 0.39 | 0.85 | 1.41 | 0.36 |
| band picked at vpre | no row | 2 | 1 | 2 | 1 | 3 |
| supply_current, locked (mA) | at most 6, tt | 5.09 | 4.39 | 5.90 | 4.86 | 5.33 |
| standby current, en low (uA) | no row | 0.96 | 0.45 | 10.7 | 10.5 | 0.75 |
| reference_spur (dBc), stretch | at most -50 | -58.4 | -64.9 | -62.9 | -51.6 | -77.9 |
| tuning_range: cover margin (MHz) | at least 0 | 35.5 | 14.5 | 50.3 | 12.4 | 6.7 |
| tuning_monotonic: least slope (MHz/V) | at least 0 | 80.5 | 37.2 | 144.4 | 114.6 | 52.0 |
| phase_noise at 1 MHz, Leeson estimate (dBc/Hz) | at most -118 (stretch -124) | -128.0 | -127.9 | -128.4 | -127.0 | -129.1 |
| vco_startup (ns) | at most 140 | 46.9 | 58.2 | 40.4 | 63.7 | 39.7 |
| cp_mismatch, worst of 20 samples (%) | at most 5 | 1.14 | 2.92 | 1.95 | 1.36 | 3.17 |
| buffer_stability (deg) | at least 60 | 68.3 | 74.4 | 63.2 | 68.7 | 68.6 |
| replica_stability (deg) | at least 60 | 98.1 | 110.3 | 83.9 | 97.5 | 107.0 |
| bias_startup (ns) | at most 100 | 28.3 | 38.1 | 21.6 | 29.4 | 30.0 |
| bias_stability (deg) | at least 60 | 88.6 | 86.9 | 89.9 | 89.3 | 87.5 |
| phase_margin, loop equations with T/2 delay (deg) | at least 45 | 55.1 | 56.5 | 52.1 | 53.9 | 54.0 |
| precharge_start from a cold filter (mV) | at most 50 | 1.8 | 25.4 | 6.1 | 9.8 | 22.2 |
| prescaler_release (ps) | at most 200 | 8.2 | 7.1 | 15.3 | 7.2 | 13.6 |
| pfd_reset_min, pfd_reset_max (ps) | 120 to 600 | 254.6 | 382.0 | 192.0 | 191.5 | 384.5 |
| start_timer, en to start (ns) | at most 175 | 160.0 | 160.2 | 159.9 | 159.9 | 160.1 |

Rows without a figure are listed in signoff/pending: the loop model and its agreement with the
transistors, the counter's logic bench, reset test and flow, and the drawn VCO core. The standby
current at the fast corners is leakage of the whole IP at ff and 85 C; the plan's 2 uA budget
holds for the standby source itself and at the other corners. The phase noise is an estimate
from .noise and the transient, since ngspice has no periodic noise analysis.

The whole loop started from a filter left at 0.1 V by a cold supply (`make lock-cold`, at tt,
2026-12-23) locks too, with a mean error of 33.8 ppm over 1.5 to 2.0 us and a lock time of
1.06 us.

The lock bench is the longest run: 27 minutes of CPU on one thread at tt when it runs alone
(`signoff sim signoff/hulver.toml lock --corner tt`), and 30 to 40 minutes at each corner when
signoff runs every bench side by side. Its limit is 60 minutes.

![Lock from enable at tt](doc/lock_tt.png)

![Tuning curves at tt](doc/tune_tt.png)

Both plots come from the tt runs of the whole signoff run above. `make plots` draws them again
from a new tune run and the lock run that `make lock` leaves.

## Building and testing

`make` netlists every schematic, synthesises the counter and runs the lock bench at tt. `make test`
runs the Tcl measurement tests and `signoff run` on each configuration in signoff/. `.ci/run` does
what CI does: it installs the Debian packages the project uses, checks for the chip machine's tools
(ngspice, xschem, Yosys, Icarus, tclsh with tcllib and tcltest, signoff) and the kit under
PDK_ROOT, prints signoff/pending and calls `make test`.

The project needs `signoff`, the sign-off tool of the machine, which judges what the project builds
and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which holds every
row not yet met and every part of the specification not yet built, each with its reason and best
figure.

While designing, one bench at one corner runs with
`signoff sim signoff/hulver.toml BENCH --corner tt`.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the bench that covers it.
- doc/failures.rst: design failures met, with their causes and fixes.
