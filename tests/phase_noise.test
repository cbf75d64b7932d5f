package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts phase_noise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# impedance of a parallel rlc, as magnitude and phase in radians
proc parallel_rlc {resistance inductance capacitance from to count} {
    set freqs {}
    set mags {}
    set phases {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$from + $i * ($to - $from) / ($count - 1.0)}]
        set w [expr {2 * acos(-1) * $f}]
        set susceptance [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
        set conductance [expr {1.0 / $resistance}]
        set denominator [expr {$conductance * $conductance + $susceptance * $susceptance}]
        lappend freqs $f
        lappend mags [expr {1.0 / sqrt($denominator)}]
        lappend phases [expr {-atan2($susceptance, $conductance)}]
    }
    return [list $freqs $mags $phases]
}

test phase_noise-1 {leeson at the budget's point} -body {
    near [phase_noise::leeson 3 300 0.38e-3 916e6 8 1e6] -126.687 0.01
} -result 1

test phase_noise-2 {twice the q is 6 dB lower} -body {
    set one [phase_noise::leeson 3 300 0.38e-3 916e6 8 1e6]
    set two [phase_noise::leeson 3 300 0.38e-3 916e6 16 1e6]
    near [expr {$one - $two}] 6.0 0.05
} -result 1

test phase_noise-3 {a noise factor below 1 fails} -body {
    phase_noise::leeson 0.5 300 0.38e-3 916e6 8 1e6
} -returnCodes error -match glob -result {*at least 1*}

test phase_noise-4 {resonance, rp and q of a parallel rlc} -body {
    set capacitance [expr {1.0 / (pow(2 * acos(-1) * 916e6, 2) * 10e-9)}]
    lassign [parallel_rlc 500 10e-9 $capacitance 550e6 1280e6 801] freqs mags phases
    set tank [phase_noise::resonance $freqs $mags $phases]
    set q [expr {500 * 2 * acos(-1) * 916e6 * $capacitance}]
    list [near [dict get $tank frequency] 916e6 0.2e6] [near [dict get $tank rp] 500 1] \
        [near [dict get $tank q] $q [expr {0.01 * $q}]]
} -result {1 1 1}

test phase_noise-5 {a phase that never falls through zero fails} -body {
    phase_noise::resonance {1 2 3 4 5} {1 2 3 2 1} {0.5 0.4 0.3 0.2 0.1}
} -returnCodes error -match glob -result {*never falls*}

test phase_noise-6 {a peak at the end of the sweep fails} -body {
    phase_noise::resonance {1 2 3 4 5} {1 2 3 4 5} {0.5 0.4 0.3 0.2 -0.1}
} -returnCodes error -match glob -result {*end of the sweep*}

test phase_noise-7 {printed values by name, device totals kept apart from their parts} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    list [dict get $printed onoise_n.xvco.xm1.nsg13_lv_nmos] [dict get $printed onoise_spectrum]
} -result {6.0000000000e-18 2.0000000000e-17}

test phase_noise-8 {noise factor from device noise referred to the tank} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    set devices {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xmtail.nsg13_lv_nmos}
    near [phase_noise::noise_factor $printed $devices 500 300] 2.508949 1e-5
} -result 1

test phase_noise-9 {a device missing from the noise run fails} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    phase_noise::noise_factor $printed $phase_noise::devices 500 300
} -returnCodes error -match glob -result {*no onoise_n.xvco.xmdiode*}

test phase_noise-10 {garbled noise log fails} -body {
    phase_noise::read_printed [file join $cases phase_noise_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test phase_noise-11 {missing noise log fails} -body {
    phase_noise::read_printed [file join $cases phase_noise_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
