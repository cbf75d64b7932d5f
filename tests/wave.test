package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts wave.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test wave-1 {interpolated rising crossings of a known ramp} -body {
    wave::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise
} -result {0.25 2.25}

test wave-2 {falling edges are not rising ones} -body {
    wave::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result {1.75 3.75}

test wave-3 {a table keeps one time column} -body {
    wave::read_table [file join $cases wave_two_vectors.txt]
} -result {{0 1 10} {1e-9 2 20}}

test wave-4 {garbled table fails} -body {
    wave::read_table [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test wave-6 {a nan in a table fails} -body {
    wave::read_table [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*not a number*}

test wave-5 {missing table fails} -body {
    wave::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
