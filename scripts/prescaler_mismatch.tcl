source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval prescaler_mismatch {
    namespace export count
}

# count of wrong half periods among the first halves after release, and the
# worst departure in seconds of those found (empty where none was found). Each
# must last two clock cycles, and one that is off by more than half a cycle,
# or missing, is wrong.
proc prescaler_mismatch::count {times values release clock_hz halves} {
    if {$halves < 1 || $clock_hz <= 0} {
        error "prescaler_mismatch: need a positive clock and at least one half period"
    }
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $release} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[llength $xs] < 2} {
        error "prescaler_mismatch: the run ends before release"
    }
    set cycle [expr {1.0 / $clock_hz}]
    set crossings [lrange [wave::crossings $xs $ys 0.0 both] 0 $halves]
    set found [expr {max([llength $crossings] - 1, 0)}]
    set wrong [expr {$halves - $found}]
    set worst {}
    foreach a [lrange $crossings 0 end-1] b [lrange $crossings 1 end] {
        set departure [expr {abs($b - $a - 2.0 * $cycle)}]
        if {$worst eq "" || $departure > $worst} {
            set worst $departure
        }
        if {$departure > 0.5 * $cycle} {
            incr wrong
        }
    }
    return [list $wrong $worst]
}
