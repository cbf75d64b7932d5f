package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts vco_startup.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# enable rising at 10 ns over 200 ps, and a 1 GHz tank voltage whose
# amplitude follows the given procedure of time
proc startup_rows {amplitude {stop 100e-9}} {
    set rows {}
    set count [expr {int(round($stop / 10e-12))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * 10e-12}]
        set enable [expr {$time < 10e-9 ? 0.0 : ($time > 10.2e-9 ? 1.2 : 1.2 * ($time - 10e-9) / 0.2e-9)}]
        lappend rows [list $time $enable [expr {[$amplitude $time] * sin(2 * acos(-1) * 1e9 * $time)}]]
    }
    return $rows
}

proc exponential {time} {
    if {$time < 20e-9} {
        return 0.0
    }
    return [expr {0.6 * (1 - exp(-($time - 20e-9) / 5e-9))}]
}

# overshoot, a dip below 90% from 35 to 45 ns, then steady at 0.6 V
proc dipping {time} {
    if {$time < 20e-9} {
        return 0.0
    }
    if {$time < 25e-9} {
        return [expr {0.66 * ($time - 20e-9) / 5e-9}]
    }
    if {$time < 40e-9} {
        return [expr {0.66 - 0.21 * ($time - 25e-9) / 15e-9}]
    }
    if {$time < 45e-9} {
        return [expr {0.45 + 0.15 * ($time - 40e-9) / 5e-9}]
    }
    return 0.6
}

proc silent {time} {
    return 0.0
}

test vco_startup-1 {exponential start: 90% at 20 ns + 5 ns ln 10, from enable at 10.1 ns} -body {
    set delay [vco_startup::startup_time [startup_rows exponential]]
    near $delay [expr {20e-9 + 5e-9 * log(10) - 10.1e-9}] 0.3e-9
} -result 1

test vco_startup-2 {the last entry counts, not the first} -body {
    set delay [vco_startup::startup_time [startup_rows dipping]]
    near $delay [expr {43e-9 - 10.1e-9}] 0.3e-9
} -result 1

test vco_startup-3 {a tank that never starts fails} -body {
    vco_startup::startup_time [startup_rows silent 30e-9]
} -returnCodes error -match glob -result {*not oscillating*}

test vco_startup-4 {enable that never rises fails} -body {
    set rows {}
    foreach row [startup_rows exponential] {
        lappend rows [lreplace $row 1 1 0.0]
    }
    vco_startup::startup_time $rows
} -returnCodes error -match glob -result {*never rises*}

test vco_startup-5 {a table without enable fails} -body {
    vco_startup::startup_time {{0 0.1} {1e-9 0.2}}
} -returnCodes error -match glob -result {*expected time, enable*}

test vco_startup-6 {garbled table fails} -body {
    wave::read_table [file join $cases vco_startup_garbled.txt] {en vd}
} -returnCodes error -match glob -result {*fields*}

test vco_startup-7 {missing table fails} -body {
    wave::read_table [file join $cases vco_startup_missing.txt] {en vd}
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
