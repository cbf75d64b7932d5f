package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts cp_mismatch.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc sweep {name} {
    wave::read_table [file join $::cases $name] {vcp current up down}
}

# down rises from 485 uA at 0.3 V to 512.5 uA at 0.85 V against a flat 500 uA up
test cp-1 {worst mismatch of a known sweep, at the low end} -body {
    lassign [cp::mismatch [sweep cp_sweep_down_rising.txt] 0.3 0.85 0.01 0.55] worst mean
    format "%.3f %.2f" $worst [expr {$mean * 1e6}]
} -result {3.046 498.75}

# up falls from 515 to 487.5 uA against a flat 500 uA down: worst at the low end again
test cp-2 {a worst on the up side is found too} -body {
    lassign [cp::mismatch [sweep cp_sweep_up_falling.txt] 0.3 0.85 0.01 0.55] worst mean
    format "%.3f %.2f" $worst [expr {$mean * 1e6}]
} -result {2.956 501.25}

test cp-3 {the down current is read with its sign} -body {
    cp::current_at [cp::phase [sweep cp_sweep_down_rising.txt] down] 0.6
} -match glob -result {-0.0005*}

test cp-4 {a sweep without a down phase fails} -body {
    cp::mismatch [sweep cp_sweep_no_down.txt] 0.3 0.85 0.01 0.55
} -returnCodes error -match glob -result {*no down phase*}

test cp-5 {a level outside the sweep fails} -body {
    cp::current_at [cp::phase [sweep cp_sweep_no_down.txt] up] 1.1
} -returnCodes error -match glob -result {*never reaches*}

test cp-6 {a missing sweep fails} -body {
    sweep no_such_sweep.txt
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
