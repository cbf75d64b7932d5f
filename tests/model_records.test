package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_records.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc sweep_text {} {
    global cases
    set handle [open [file join $cases start_phase_sweep.log] r]
    set text [read $handle]
    close $handle
    return $text
}

test model_records-1 {summary, phase and spread rows of a known log} -body {
    set record [records::parse [sweep_text]]
    list [dict get $record figures worst_phase] [llength [dict get $record phases]] \
        [llength [dict get $record spreads]] [dict get [lindex [dict get $record spreads] 0] error_ppm]
} -result {0.250 4 2 308.9}

test model_records-2 {least and greatest lock time, unequal values in both orders} -body {
    set record [records::parse [sweep_text]]
    list [records::range [dict get $record phases] lock_time_us] \
        [records::range [lreverse [dict get $record phases]] lock_time_us]
} -result {{1.0210 1.4055} {1.0210 1.4055}}

test model_records-3 {a missing summary line fails} -body {
    records::parse [string map {"worst_phase = 0.250\n" ""} [sweep_text]]
} -returnCodes error -match glob -result {*worst_phase*}

test model_records-4 {a garbled phase row fails} -body {
    records::parse [string map {"lock_time_us 1.3007" "lock_time_us x"} [sweep_text]]
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
