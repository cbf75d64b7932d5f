# Port budgets count from the tree's mean arrival once it is built, so the
# flow reads this file again after the tree (flow/post_cts.tcl).
source /opt/signoff/sdc.tcl

# the prescaler's output, 916 MHz / 4
set clk_period 4.366
# the reference, 916 MHz / 32
set ref_period 34.934

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ref -period $ref_period [get_ports ref]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cells and nets, data and clock, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input driven by a buffer of drive 4, clocks too; 10 fF on outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# fb to the phase detector and start to the prescaler and pump, each in its
# own domain, 20% of the period outside
set clk_outside [at_mean_arrival clk]
set ref_outside [at_mean_arrival ref]
set_output_delay {*}$clk_outside -max [expr {0.2 * $clk_period}] [get_ports fb]
set_output_delay {*}$clk_outside -min 0.0 [get_ports fb]
set_output_delay {*}$ref_outside -max [expr {0.2 * $ref_period}] [get_ports start]
set_output_delay {*}$ref_outside -min 0.0 [get_ports start]

# en is the asynchronous reset of the ref domain: it falls and rises at any
# time against ref. Its paths to the reset pins keep a bound of 2 ns in place
# of recovery against ref, and no removal check.
set_input_delay -clock ref 0.0 [get_ports en]
set_max_delay -ignore_clock_latency -from [get_ports en] 2.0
set_false_path -hold -from [get_ports en]

# start, launched by ref, is the asynchronous reset of the clk domain. It is
# released while clk is static, because the prescaler is held by the same
# signal, so it has no recovery or removal against clk: the crossing keeps a
# bound of one clk period from start's register to the clk domain's reset pins.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks clk] $clk_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks clk]
