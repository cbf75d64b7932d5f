source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval vco_startup {
    namespace export startup_time
}

# rows hold time, enable and the differential tank voltage; the start-up time
# runs from enable's 50% rise to the last entry of the half-cycle peaks above
# fraction of their mean over the final span
proc vco_startup::startup_time {rows {span 40e-9} {fraction 0.9}} {
    if {[llength [lindex $rows 0]] != 3} {
        error "vco_startup: expected time, enable and tank voltage"
    }
    set times [wave::column $rows 0]
    set enable [wave::column $rows 1]
    set rises [wave::crossings $times $enable [expr {[lindex $enable end] / 2.0}] rise]
    if {![llength $rises]} {
        error "vco_startup: enable never rises"
    }
    set start [lindex $rises 0]

    set peaks [vco::envelope $times [wave::column $rows 2]]
    set end [lindex $times end]
    set final {}
    foreach pair $peaks {
        if {[lindex $pair 0] >= $end - $span} {
            lappend final [lindex $pair 1]
        }
    }
    if {[llength $final] < 4} {
        error "vco_startup: the tank is not oscillating at the end of the run"
    }
    set level [expr {$fraction * [wave::mean $final]}]

    set last -1
    for {set i 0} {$i < [llength $peaks]} {incr i} {
        if {[lindex $peaks $i 1] < $level} {
            set last $i
        }
    }
    if {$last < 0} {
        error "vco_startup: no start-up in the run"
    }
    if {$last == [llength $peaks] - 1} {
        error "vco_startup: still below $fraction of the final amplitude at the end"
    }
    lassign [lindex $peaks $last] t0 y0
    lassign [lindex $peaks $last+1] t1 y1
    set entry [expr {$t0 + ($level - $y0) * ($t1 - $t0) / double($y1 - $y0)}]
    return [expr {$entry - $start}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set rows [wave::read_table [file join $env(SIGNOFF_DIR) vco_startup.txt] {en vd}]
        puts [format "startup_ns = %.3f" [expr {[vco_startup::startup_time $rows] * 1e9}]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
