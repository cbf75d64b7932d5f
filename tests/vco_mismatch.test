package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts vco_mismatch.tcl]

# rows of time, a tank sine at frequency and its divide-by-4 square wave from
# release, with extra output toggles at the given times
proc tank_and_output {frequency release extras stop} {
    set rows {}
    set pi [expr {acos(-1)}]
    set level -0.3
    set half [expr {2.0 / $frequency}]
    set next [expr {$release + 0.25 / $frequency}]
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 10e-12}]} {
        if {$t >= $next} {
            set level [expr {-$level}]
            set next [expr {$next + $half}]
        }
        if {[llength $extras] && $t >= [lindex $extras 0]} {
            set level [expr {-$level}]
            set extras [lrange $extras 1 end]
        }
        lappend rows [list $t [expr {0.5 * sin(2 * $pi * $frequency * $t)}] $level]
    }
    return $rows
}

test vco_mismatch-1 {a clean divider at the tank's own frequency has no wrong half period} -body {
    set rows [tank_and_output 850e6 150.1e-9 {} 200e-9]
    lassign [vco_mismatch::division $rows 150.1e-9 16] wrong worst
    list $wrong [expr {$worst < 20e-12}]
} -result {0 1}

test vco_mismatch-2 {half periods are judged against the tank, not a fixed clock} -body {
    set rows [tank_and_output 1.1e9 150.1e-9 {} 200e-9]
    lindex [vco_mismatch::division $rows 150.1e-9 16] 0
} -result 0

test vco_mismatch-3 {a runt after release gives wrong half periods} -body {
    set rows [tank_and_output 850e6 150.1e-9 {160.0e-9 160.3e-9} 200e-9]
    expr {[lindex [vco_mismatch::division $rows 150.1e-9 16] 0] >= 2}
} -result 1

test vco_mismatch-4 {a tank that stops before release fails} -body {
    set rows {}
    foreach t {0 100e-9 150e-9 160e-9 200e-9} {
        lappend rows [list $t 0.0 -0.3]
    }
    vco_mismatch::division $rows 150.1e-9 16
} -returnCodes error -match glob -result {*does not run after release*}

cleanupTests
