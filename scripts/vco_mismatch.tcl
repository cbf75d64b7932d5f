source [file join [file dirname [file normalize [info script]]] vco_startup.tcl]
source [file join [file dirname [file normalize [info script]]] prescaler_mismatch.tcl]

namespace eval vco_mismatch {
    variable release 150.1e-9
    variable halves 16
}

# wrong prescaler half periods after release, each judged against two cycles
# of the tank that drives it over the same span
proc vco_mismatch::division {rows release halves} {
    set times [wave::column $rows 0]
    set tank {}
    set span {}
    foreach t $times v [wave::column $rows 1] {
        if {$t >= $release} {
            lappend span $t
            lappend tank $v
        }
    }
    if {[catch {vco::frequency $span $tank} frequency]} {
        error "vco_mismatch: the tank does not run after release: $frequency"
    }
    return [prescaler_mismatch::count $times [wave::column $rows 2] $release $frequency $halves]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set folder $env(SIGNOFF_DIR)
        set rows [wave::read_table [file join $folder vco_startup.txt] {en vd}]
        set startup [vco_startup::startup_time $rows]
        set rows [wave::read_table [file join $folder prescaler_out.txt] {vd out}]
        lassign [vco_mismatch::division $rows $vco_mismatch::release $vco_mismatch::halves] wrong worst
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "startup_ns = %.3f" [expr {$startup * 1e9}]]
    puts "wrong_half_periods = $wrong"
    if {$worst ne ""} {
        puts [format "half_period_error_ps = %.2f" [expr {$worst * 1e12}]]
    }
}
