package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test flow-1 {route violations are the count after the last iteration} -body {
    flow::route_violations [file join $cases flow_route.json]
} -result 2

test flow-2 {garbled route metrics fail} -body {
    flow::route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*not a metrics file*}

test flow-3 {route metrics without the final count fail} -body {
    flow::route_violations [file join $cases flow_route_no_count.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test flow-4 {missing route metrics fail} -body {
    flow::route_violations [file join $cases flow_route_missing.json]
} -returnCodes error -match glob -result {*no such file*}

test flow-5 {a corner's slacks, a negative one included} -body {
    flow::timing_report [file join $cases flow_timing_fast.txt] fast
} -result {corner fast setup_slack_ns 1.8115 hold_slack_ns -0.0213}

test flow-6 {a report of the other corner fails} -body {
    flow::timing_report [file join $cases flow_timing_fast.txt] slow
} -returnCodes error -match glob -result {*not a report of the slow corner*}

test flow-7 {a garbled timing report fails} -body {
    flow::timing_report [file join $cases flow_timing_garbled.txt] slow
} -returnCodes error -match glob -result {*hold_slack_ns * is not a slack*}

test flow-8 {a timing report without hold fails} -body {
    flow::timing_report [file join $cases flow_timing_no_hold.txt] fast
} -returnCodes error -match glob -result {*no hold_slack_ns*}

test flow-9 {an infinite slack, from a corner without paths, fails} -body {
    flow::timing_report [file join $cases flow_timing_unconstrained.txt] fast
} -returnCodes error -match glob -result {*is not a slack*}

test flow-10 {a missing timing report fails} -body {
    flow::timing_report [file join $cases flow_timing_missing.txt] slow
} -returnCodes error -match glob -result {*no such file*}

# setup is worst at slow and hold at fast, so each order picks from both
set slow [flow::timing_report [file join $cases flow_timing_slow.txt] slow]
set fast [flow::timing_report [file join $cases flow_timing_fast.txt] fast]

test flow-11 {worst of both corners, slow first} -body {
    flow::worst [list $slow $fast]
} -result {setup_slack_ns 1.5362 setup_corner slow hold_slack_ns -0.0213 hold_corner fast}

test flow-12 {worst of both corners, fast first} -body {
    flow::worst [list $fast $slow]
} -result {setup_slack_ns 1.5362 setup_corner slow hold_slack_ns -0.0213 hold_corner fast}

test flow-13 {no corner reports fail} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no corner reports*}

cleanupTests
