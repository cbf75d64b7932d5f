package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts vco.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sine of amplitude and frequency sampled every step from start to stop
proc sine {amplitude frequency start stop {step 10e-12}} {
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$start + $i * $step}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time + 0.3)}]
    }
    return [list $times $values]
}

test vco-1 {frequency of a known sine} -body {
    lassign [sine 0.6 900e6 0 20e-9] times values
    near [vco::frequency $times $values] 900e6 1e-5
} -result 1

test vco-2 {a window of two cycles fails} -body {
    lassign [sine 0.6 900e6 0 2.5e-9] times values
    vco::frequency $times $values
} -returnCodes error -match glob -result {*fewer than three cycles*}

test vco-3 {amplitude is the differential peak, not peak to peak} -body {
    lassign [sine 0.7 916e6 0 20e-9] times values
    near [vco::amplitude $times $values] 0.7 2e-3
} -result 1

test vco-4 {envelope of a decaying sine falls} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 10e-12}]
        lappend times $time
        lappend values [expr {exp(-$time / 5e-9) * sin(2 * acos(-1) * 1e9 * $time)}]
    }
    set peaks [vco::envelope $times $values]
    set first [lindex $peaks 0]
    set last [lindex $peaks end]
    list [llength $peaks] [near [lindex $first 1] [expr {exp(-0.25e-9 / 5e-9)}] 2e-3] \
        [expr {[lindex $last 1] < 0.03}]
} -result {39 1 1}

test vco-5 {band nearest 916 MHz, listed from code 0} -body {
    vco::pick_band {0 1004e6 1 978e6 2 924e6 3 905e6}
} -result 2

test vco-6 {band nearest 916 MHz, listed from code 3} -body {
    vco::pick_band {3 905e6 2 924e6 1 978e6 0 1004e6}
} -result 2

test vco-7 {a lower band nearer the target wins in either order} -body {
    list [vco::pick_band {0 930e6 1 910e6}] [vco::pick_band {1 910e6 0 930e6}]
} -result {1 1}

test vco-8 {no band to pick fails} -body {
    vco::pick_band {}
} -returnCodes error -match glob -result {*no band*}

test vco-9 {kick from 4kT/Rp at 27 C over 100 ps samples} -body {
    near [vco::kick_sigma 27 460 100e-12] 4.2447e-7 1e-3
} -result 1

test vco-10 {vtune levels held for each dwell with 1 ns steps} -body {
    lassign [vco::levels {0.3 0.6} 80e-9 30e-9] points stop
    list $points [near $stop 140e-9 1e-9]
} -result {{0 0.3 8e-08 0.3 1.09e-07 0.3 1.1e-07 0.6 1.39e-07 0.6} 1}

test vco-11 {each dwell is measured in its own window} -body {
    set rows {}
    for {set i 0} {$i <= 14000} {incr i} {
        set time [expr {$i * 10e-12}]
        if {$time < 110e-9} {
            set frequency 900e6
            set tune 0.3
        } else {
            set frequency 950e6
            set tune 0.6
        }
        lappend rows [list $time [expr {0.5 * sin(2 * acos(-1) * $frequency * $time)}] $tune]
    }
    set results [vco::settle $rows 80e-9 30e-9 2]
    list [near [dict get [lindex $results 0] frequency] 900e6 1e-4] \
        [near [dict get [lindex $results 1] frequency] 950e6 1e-4] \
        [near [dict get [lindex $results 1] vtune] 0.6 1e-9]
} -result {1 1 1}

test vco-12 {a band code outside 0 to 3 fails} -body {
    vco::circuit 4 vtune
} -returnCodes error -match glob -result {*not 0 to 3*}

test vco-13 {band code 2 drives band1 high and band0 low} -body {
    set text [vco::circuit 2 vtune]
    list [regexp {vband1 band1_source 0 \{vdd\}} $text] [regexp {vband0 band0_source 0 0\n} $text]
} -result {1 1}

test vco-14 {seed comes from the environment} -body {
    set saved [array get env SIGNOFF_SEED]
    set env(SIGNOFF_SEED) 42
    set seed [vco::seed]
    unset env(SIGNOFF_SEED)
    array set env $saved
    set seed
} -result 42

test vco-15 {a garbled seed fails} -body {
    set saved [array get env SIGNOFF_SEED]
    set env(SIGNOFF_SEED) 4x
    set code [catch {vco::seed} message]
    unset env(SIGNOFF_SEED)
    array set env $saved
    list $code $message
} -match glob -result {1 *not an integer*}

test vco-16 {garbled tank table fails} -body {
    wave::read_table [file join $cases vco_garbled.txt] {vd vtune}
} -returnCodes error -match glob -result {*not a number*}

test vco-17 {missing tank table fails} -body {
    wave::read_table [file join $cases vco_missing.txt] {vd vtune}
} -returnCodes error -match glob -result {*no such file*}

test vco-18 {a nan in the tank voltage fails} -body {
    vco::settle {{0 0.1 0.6} {1.5e-8 nan 0.6} {2e-8 0.1 0.6}} 0 20e-9 1
} -returnCodes error -match glob -result {*value 'nan'*}

cleanupTests
