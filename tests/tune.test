package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts tune.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test tune-1 {one band over the whole interval: margin at the nearer end} -body {
    near [tune::cover_margin {{880 960}}] 10 1e-9
} -result 1

test tune-2 {a gap between bands is negative, in either order} -body {
    list [tune::cover_margin {{850 900} {910 960}}] [tune::cover_margin {{910 960} {850 900}}]
} -result {-5.0 -5.0}

test tune-3 {overlapping bands: worst where one band's top meets the other's bottom} -body {
    list [tune::cover_margin {{860 920} {900 980}}] [tune::cover_margin {{900 980} {860 920}}]
} -result {10.0 10.0}

test tune-4 {an edge that misses 890 MHz is negative} -body {
    list [tune::cover_margin {{895 1000}}] [tune::cover_margin {{895 1000} {840 893}}]
} -result {-5.0 -1.0}

test tune-5 {no spans fails} -body {
    tune::cover_margin {}
} -returnCodes error -match glob -result {*no band spans*}

test tune-6 {smallest slope over 0.3 to 0.85 V, points outside ignored} -body {
    near [tune::slope_min {0.0 0.3 0.4 0.5 0.6 0.85 1.2} {950 850 870 880 900 950 940}] 100 1e-9
} -result 1

test tune-7 {a falling step gives a negative slope, in either order of points} -body {
    list [near [tune::slope_min {0.3 0.4 0.5} {900 910 905}] -50 1e-9] \
        [near [tune::slope_min {0.5 0.4 0.3} {905 910 900}] -50 1e-9]
} -result {1 1}

test tune-8 {slope across the neighbours of vpre} -body {
    near [tune::slope_at {0.5 0.55 0.6 0.65 0.7} {880 900 910 925 940} 0.6] 250 1e-9
} -result 1

test tune-9 {no point above vpre fails} -body {
    tune::slope_at {0.5 0.55 0.6} {880 900 910} 0.6
} -returnCodes error -match glob -result {*either side*}

test tune-10 {span over 0.3 to 0.85 V only} -body {
    tune::span {0.0 0.3 0.6 0.85 1.2} {800 850 900 950 990}
} -result {850 950}

test tune-11 {fewer than two points in range fails} -body {
    tune::span {0.0 0.6 1.2} {800 900 990}
} -returnCodes error -match glob -result {*fewer than two points*}

test tune-12 {grid holds 0 V, vdd, the range ends and vpre with its neighbours} -body {
    set levels [tune::grid 1.08 0.48]
    list [lindex $levels 0] [lindex $levels end] [expr {0.3 in $levels}] [expr {0.85 in $levels}] \
        [expr {0.43 in $levels}] [expr {0.48 in $levels}] [expr {0.53 in $levels}] [expr {0.5 in $levels}]
} -result {0.0 1.08 1 1 1 1 1 0}

cleanupTests
