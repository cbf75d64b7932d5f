package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_lock.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [makeDirectory model_test]

# trapezoid edges of 20 ps through half of 1.2 V at the given times
proc edges_at {t rises falls} {
    set value 0.0
    foreach edge $rises {
        set value [expr {$value + max(0.0, min(1.0, ($t - $edge) / 20e-12 + 0.5))}]
    }
    foreach edge $falls {
        set value [expr {$value - max(0.0, min(1.0, ($t - $edge) / 20e-12 + 0.5))}]
    }
    return [expr {1.2 * $value}]
}

# a 1 GHz vco, ref raising start at 10.25 ns and start crossing at 10.6 ns,
# clk from the vco edge at 12 ns
# 0.3 ns late and fb 0.2 ns after the eighth clk edge
proc start_case {} {
    set loop_rows {}
    set edge_rows {}
    set clk_rises {}
    set clk_falls {}
    for {set k 0} {$k < 8} {incr k} {
        lappend clk_rises [expr {12.3e-9 + 4e-9 * $k}]
        lappend clk_falls [expr {14.3e-9 + 4e-9 * $k}]
    }
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend loop_rows [list $t [expr {sin(2.0 * acos(-1) * 1e9 * $t)}] [expr {$t / 100e-9}] 0.6]
        lappend edge_rows [list $t [edges_at $t {40.5e-9} {}] \
            [edges_at $t {0.25e-9 10.25e-9 40.25e-9} {5.25e-9 15.25e-9}] \
            [edges_at $t {10.6e-9} {}] [edges_at $t $clk_rises $clk_falls]]
    }
    return [list $loop_rows $edge_rows]
}

proc parameters {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

test model-1 {filter elements from the source currents, signs ignored} -body {
    set values [loop::elements [file join $cases model_filter.log]]
    lmap name {c1 r2 c2 r3 c3} {format %.4g [dict get $values $name]}
} -result {2e-12 4500 9.8e-11 1400 3e-12}

test model-2 {an empty current in the filter log fails} -body {
    loop::elements [file join $cases model_filter_garbled.log]
} -returnCodes error -match glob -result {*vc2_re*}

test model-3 {pump currents as changes from idle, both positive} -body {
    lmap row [model::pump_table [file join $cases model_pump]] {lmap value $row {format %.4g $value}}
} -result {{0 0.000509 0} {0.6 0.0005 0.0005} {1.2 0 0.000493}}

test model-4 {pump sweeps of different lengths fail} -body {
    model::pump_table [file join $cases model_pump_short]
} -returnCodes error -match glob -result {*differ in length*}

test model-5 {start figures of a known run} -body {
    lassign [start_case] loop_rows edge_rows
    set start [model::start_figures $loop_rows $edge_rows 1.2]
    list [format %.3f [dict get $start start_phase]] [dict get $start first_toggle] \
        [format %.1f [expr {[dict get $start start_delay] * 1e12}]] \
        [format %.1f [expr {[dict get $start prescaler_delay] * 1e12}]] \
        [format %.1f [expr {[dict get $start fb_delay] * 1e12}]] \
        [format %.1f [expr {[dict get $start first_fb_offset] * 1e12}]] \
        [format %.4f [dict get $start vcp_start]] [format %.2f [dict get $start vtune_start]]
} -result {0.600 2 350.0 300.0 200.0 250.0 0.0525 0.60}

test model-6 {a run where start never rises fails} -body {
    lassign [start_case] loop_rows edge_rows
    set flat {}
    foreach row $edge_rows {
        lappend flat [lreplace $row 3 3 0.0]
    }
    model::start_figures $loop_rows $flat 1.2
} -returnCodes error -match glob -result {*start never rises*}

test model-7 {times that do not rise, or are not numbers, fail} -body {
    set path [makeFile "1e-9\n3e-9\n2e-9" times.txt $work]
    set first [catch {model::read_times $path} message]
    set path [makeFile "1e-9\nnan" garbled.txt $work]
    list $first [catch {model::read_times $path}] $message
} -match glob -result {1 1 *does not rise*}

test model-10 {the phase at release moved later and earlier, across a wrap} -body {
    lmap pair [list [model::shift_phase 0.4 3 0.1] [model::shift_phase 0.1 3 0.3] [model::shift_phase 0.9 3 -0.3]] {
        list [format %.3f [lindex $pair 0]] [lindex $pair 1]
    }
} -result {{0.300 3} {0.800 4} {0.200 2}}

test model-11 {no vco edge left before the first clk edge fails} -body {
    model::shift_phase 0.9 1 -0.3
} -returnCodes error -match glob -result {*no vco edge left*}

test model-8 {the vco free-running on its tuning curve} -body {
    set path [parameters [file join $work free.txt] {
        {vtune_start 0.5} {vcp_start 0.5} {pump 0 5e-4 5e-4} {pump 1.2 5e-4 5e-4}
        {tune 0 800e6} {tune 1 1000e6}
    }]
    set edges [file join $work free_vco.txt]
    exec $model::binary +parameters=$path +vco_edges=$edges +en_time=1 +stop=200e-9
    set times [model::read_times $edges]
    format %.6f [expr {([llength $times] - 1) / ([lindex $times end] - [lindex $times 0]) / 1e6}]
} -result 900.000000

test model-9 {the loop locks onto 32 ref periods from 7.5 MHz low} -body {
    set path [parameters [file join $work lock.txt] {
        {vtune_start 0.55} {vcp_start 0.55} {pump 0 5e-4 5e-4} {pump 1.2 5e-4 5e-4}
        {tune 0 826e6} {tune 1.2 1006e6}
    }]
    lassign [model::simulate $work $path 0.4e-9 2e-6] edges offset
    set settled [lock::settle_time $edges 2e-6 916e6 [expr {1 / 28.625e6}] 200.0]
    set last [lsearch -bisect -real $edges 1.5e-6]
    set window [lrange $edges $last end]
    set frequency [expr {([llength $window] - 1) / ([lindex $window end] - [lindex $window 0])}]
    list [expr {$settled > 0.2e-6 && $settled < 1.9e-6}] [expr {abs($frequency / 916e6 - 1) < 200e-6}]
} -result {1 1}

removeDirectory model_test
cleanupTests
