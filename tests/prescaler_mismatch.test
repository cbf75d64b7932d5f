package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts prescaler_mismatch.tcl]

# output toggling every two cycles of a 1 GHz clock from 0.6 ns after a
# release at 5 ns, with extra toggles at the given times and none after stop
proc divided {extras {stop 40e-9}} {
    set half 2e-9
    set times {}
    set values {}
    set level -1.0
    set next 5.6e-9
    for {set t 0} {$t < 40e-9} {set t [expr {$t + 10e-12}]} {
        if {$t >= $next && $t < $stop} {
            set level [expr {-$level}]
            set next [expr {$next + $half}]
        }
        if {[llength $extras] && $t >= [lindex $extras 0]} {
            set level [expr {-$level}]
            set extras [lrange $extras 1 end]
        }
        lappend times $t
        lappend values [expr {0.3 * $level}]
    }
    return [list $times $values]
}

test prescaler_mismatch-1 {a clean divider has no wrong half period} -body {
    lassign [divided {}] times values
    lassign [prescaler_mismatch::count $times $values 5.05e-9 1e9 12] wrong worst
    list $wrong [expr {$worst < 20e-12}]
} -result {0 1}

test prescaler_mismatch-2 {a runt splits one half period into three wrong ones} -body {
    lassign [divided {8.0e-9 8.3e-9}] times values
    lindex [prescaler_mismatch::count $times $values 5.05e-9 1e9 12] 0
} -result 3

test prescaler_mismatch-3 {a divider that stops counts every missing half period} -body {
    lassign [divided {} 15e-9] times values
    lindex [prescaler_mismatch::count $times $values 5.05e-9 1e9 12] 0
} -result 8

test prescaler_mismatch-4 {no output at all counts every half period and has no departure} -body {
    prescaler_mismatch::count {0 10e-9 20e-9} {-0.3 -0.3 -0.3} 5e-9 1e9 12
} -result {12 {}}

test prescaler_mismatch-5 {a run that ends before release fails} -body {
    prescaler_mismatch::count {0 1e-9 2e-9} {-0.3 0.3 -0.3} 5e-9 1e9 12
} -returnCodes error -match glob -result {*ends before release*}

cleanupTests
