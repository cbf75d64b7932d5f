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

RESULTS_TABLE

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
