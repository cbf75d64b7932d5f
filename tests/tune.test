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

test tune-13 {lock point interpolated on the rising curve} -body {
    near [tune::lock_point {0.3 0.4 0.5 0.6} {880 900 920 940} 916 0.6] 0.48 1e-9
} -result 1

test tune-14 {lock point found in any order of the points} -body {
    near [tune::lock_point {0.6 0.3 0.5 0.4} {940 880 920 900} 910 0.6] 0.45 1e-9
} -result 1

test tune-15 {of two rising crossings, the one nearer vpre, with vpre on either side} -body {
    set levels {0.0 0.1 0.2 0.6 0.8 1.0}
    set frequencies {900 920 910 905 925 930}
    list [near [tune::lock_point $levels $frequencies 916 0.1] 0.08 1e-9] \
        [near [tune::lock_point $levels $frequencies 916 0.9] 0.71 1e-9]
} -result {1 1}

test tune-16 {a band that never reaches the target fails} -body {
    tune::lock_point {0.0 0.6 1.2} {930 950 960} 916 0.6
} -returnCodes error -match glob -result {*does not rise through 916 MHz from 0.0 to 1.2 V}

test tune-17 {a crossing on a falling curve alone fails} -body {
    tune::lock_point {0.0 0.6 1.2} {930 910 900} 916 0.6
} -returnCodes error -match glob -result {*does not rise through*}

test tune-18 {a garbled or short curve fails} -body {
    list [catch {tune::lock_point {0.3 0.6} {900 nan} 916 0.6} a] $a \
        [catch {tune::lock_point {0.3 0.6} {900} 916 0.6} b] $b
} -result {1 {tune: 'nan' is not a number} 1 {tune: a curve needs two or more points, each with a frequency}}

test tune-19 {pushing keeps its sign: frequency falling with the supply is negative} -body {
    list [format %.3f [tune::pushing 912.9 919.1 0.02]] [format %.3f [tune::pushing 919.1 912.9 0.02]]
} -result {-155.000 155.000}

test tune-20 {pushing with no supply step fails} -body {
    tune::pushing 912.9 919.1 0
} -returnCodes error -match glob -result {*step must be positive}

test tune-21 {ripple for a -50 dBc sideband at 28.625 MHz, either sign of pushing} -body {
    list [format %.4f [tune::ripple_mv -155.0]] [format %.4f [tune::ripple_mv 155.0]]
} -result {1.1680 1.1680}

test tune-22 {the ripple's sideband is the asked level: 20 log10(pushing A / (2 fm))} -body {
    set a [tune::ripple_mv -140.0 28.625e6 -40.0]
    format %.3f [expr {20.0 * log10(140.0e6 * $a * 1e-3 / (2.0 * 28.625e6))}]
} -result -40.000

test tune-23 {twice the pushing halves the ripple} -body {
    format %.4f [expr {[tune::ripple_mv -80.0] / [tune::ripple_mv -160.0]}]
} -result 2.0000

test tune-24 {no pushing, or a garbled one, fails} -body {
    list [catch {tune::ripple_mv 0.0} a] $a [catch {tune::ripple_mv -15x} b] $b
} -result {1 {tune: no ripple limit without pushing and a positive offset} 1 {tune: '-15x' is not a number}}

test tune-25 {a supply offset moves every source at vdd, and none moves without it} -body {
    set plain [vco::circuit 3 vtune]
    set up [vco::circuit 3 vtune {} 0.02]
    set down [vco::circuit 3 vtune {} -0.02]
    list [regexp -all {\{vdd\}} $plain] [regexp -all {\{vdd\+0\.02\}} $up] [regexp -all {\{vdd\}} $up] \
        [regexp -all {\{vdd-0\.02\}} $down] [expr {[string map {"{vdd+0.02}" "{vdd}"} $up] eq $plain}] \
        [regexp -line -inline {^vsupply .*$} $down]
} -result {5 5 0 5 1 {{vsupply vdd 0 {vdd-0.02}}}}

cleanupTests
