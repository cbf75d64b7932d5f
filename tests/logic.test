package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set clean "divide_failures = 0\nstart_failures = 2\nreset_failures = 0\ntoggle_failures = 1\nmissing_failures = 0\nfailures = 3"

test logic-1 {counts of each check and their sum} -body {
    logic::counts $clean
} -result {divide_failures 0 start_failures 2 reset_failures 0 toggle_failures 1 missing_failures 0 failures 3}

test logic-2 {a sum that differs from the checks fails} -body {
    logic::counts [string map {"failures = 3" "failures = 0"} $clean]
} -returnCodes error -match glob -result {*not the sum*}

test logic-3 {a missing check fails} -body {
    logic::counts [string map {"toggle_failures = 1\n" ""} $clean]
} -returnCodes error -match glob -result {*0 lines of toggle_failures*}

test logic-4 {a repeated or garbled line fails} -body {
    list [catch {logic::counts "$clean\nstart_failures = 2"}] \
        [catch {logic::counts [string map {"divide_failures = 0" "divide_failures = x"} $clean]}]
} -result {1 1}

test logic-5 {the bench in the loop model passes with the counter as built} -body {
    if {![file executable $logic::bench]} {
        error "no bench binary $logic::bench (make model)"
    }
    dict get [logic::counts [exec $logic::bench]] failures
} -result 0

cleanupTests
