source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval bias_startup {
    namespace export final_value settle_time worst_startup
}

# mean of the samples in the last span of the run
proc bias_startup::final_value {times values span} {
    set end [lindex $times end]
    set kept {}
    foreach time $times value $values {
        if {$time >= $end - $span} {
            lappend kept $value
        }
    }
    return [wave::mean $kept]
}

# time of the last entry into final +- tolerance * |final|, interpolated on
# the edge that the last excursion left through
proc bias_startup::settle_time {times values final tolerance} {
    if {abs($final) == 0.0} {
        error "bias_startup: final value is zero"
    }
    set band [expr {$tolerance * abs($final)}]
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $values] - 1} {
        error "bias_startup: still outside the band at the end of the run"
    }
    set y0 [lindex $values $last]
    set y1 [lindex $values $last+1]
    set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
    set x0 [lindex $times $last]
    set x1 [lindex $times $last+1]
    return [expr {$x0 + ($edge - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
}

# rows hold time, enable, then one column per bias current
proc bias_startup::worst_startup {rows {span 20e-9} {tolerance 0.1}} {
    set times [wave::column $rows 0]
    set enable [wave::column $rows 1]
    set high [lindex $enable end]
    set rises [wave::crossings $times $enable [expr {$high / 2.0}] rise]
    if {![llength $rises]} {
        error "bias_startup: enable never rises"
    }
    set start [lindex $rises 0]
    set worst {}
    for {set column 2} {$column < [llength [lindex $rows 0]]} {incr column} {
        set values [wave::column $rows $column]
        set final [final_value $times $values $span]
        set delay [expr {[settle_time $times $values $final $tolerance] - $start}]
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    if {$worst eq ""} {
        error "bias_startup: no current in the table"
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rows [wave::read_table [file join $env(SIGNOFF_DIR) bias_startup.txt]]
    if {[llength [lindex $rows 0]] != 7} {
        puts stderr "bias_startup: expected enable and five currents"
        exit 1
    }
    puts [format "startup_ns = %.3f" [expr {[bias_startup::worst_startup $rows] * 1e9}]]
}
