package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bias_startup.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

test bias_startup-1 {last entry after ringing below the band} -body {
    near [bias_startup::settle_time {0 1 2 3 4 5 6 7} {0 60 40 55 46 52 49 50} 50 0.1] [expr {2 + 5 / 15.0}]
} -result 1

test bias_startup-2 {last entry after an overshoot above the band} -body {
    near [bias_startup::settle_time {0 1 2 3 4 5} {0 80 56 50 50 50} 50 0.1] [expr {2 + 1 / 6.0}]
} -result 1

test bias_startup-3 {a negative current settles the same way} -body {
    near [bias_startup::settle_time {0 1 2 3 4 5 6 7} {0 -60 -40 -55 -46 -52 -49 -50} -50 0.1] [expr {2 + 5 / 15.0}]
} -result 1

test bias_startup-4 {a current that never settles fails} -body {
    bias_startup::settle_time {0 1 2 3} {0 10 30 60} 50 0.1
} -returnCodes error -match glob -result {*still outside the band*}

test bias_startup-5 {final value averages only the last span} -body {
    bias_startup::final_value {0 1 2 3 4} {9 9 2 4 6} 2
} -result 4.0

test bias_startup-6 {worst of two currents, fast one first} -body {
    set rows [wave::read_table [file join $cases bias_startup_fast_first.txt]]
    near [bias_startup::worst_startup $rows] 7.875e-9
} -result 1

test bias_startup-7 {worst of two currents, slow one first} -body {
    set rows [wave::read_table [file join $cases bias_startup_slow_first.txt]]
    near [bias_startup::worst_startup $rows] 7.875e-9
} -result 1

test bias_startup-8 {enable that never rises fails} -body {
    bias_startup::worst_startup {{0 0 1} {1e-9 0 1} {2e-9 0 1}}
} -returnCodes error -match glob -result {*never rises*}

test bias_startup-9 {garbled table fails} -body {
    wave::read_table [file join $cases bias_startup_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test bias_startup-10 {missing table fails} -body {
    wave::read_table [file join $cases bias_startup_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
