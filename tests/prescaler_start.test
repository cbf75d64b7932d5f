package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts prescaler_start.tcl]

# square-ish output toggling every two clock cycles from a given delay, with an
# optional extra toggle inserted
proc divided {delay extra} {
    set half [expr {2.0 / 916.0e6}]
    set times {}
    set values {}
    set level -1.0
    set next [expr {80e-9 + $delay}]
    for {set t 70e-9} {$t < 110e-9} {set t [expr {$t + 10e-12}]} {
        if {$t >= 80e-9 && $t >= $next} {
            set level [expr {-$level}]
            set next [expr {$next + $half}]
            if {$extra ne "" && $t >= $extra} {
                set next [expr {$next - $half / 2}]
                set extra ""
            }
        }
        lappend times $t
        lappend values [expr {0.3 * $level}]
    }
    return [list $times $values]
}

test prescaler_start-1 {a clean divider: first edge delay and no half-period error} -body {
    lassign [divided 0.5e-9 ""] times values
    lassign [prescaler_start::figures $times $values 80e-9 916.0e6 9] first worst
    list [expr {abs($first - 0.5) < 0.02}] [expr {$worst < 15}]
} -result {1 1}

test prescaler_start-2 {an early toggle shows as about half a half period} -body {
    lassign [divided 0.5e-9 90e-9] times values
    lassign [prescaler_start::figures $times $values 80e-9 916.0e6 9] first worst
    expr {$worst > 900 && $worst < 1300}
} -result 1

test prescaler_start-3 {too few edges fails} -body {
    prescaler_start::figures {0 1e-9 2e-9} {-1 1 -1} 0 916.0e6 9
} -returnCodes error -match glob -result {*output edges*}

cleanupTests
