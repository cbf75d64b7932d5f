source [file join [file dirname [info script]] wave.tcl]

namespace eval buffer {}

# split appended ac runs where the frequency starts again
proc buffer::runs {rows} {
    set runs {}
    set run {}
    set last -1
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= $last} {
            lappend runs $run
            set run {}
        }
        lappend run $row
        set last $frequency
    }
    lappend runs $run
    return $runs
}

# phase margin of the loop gain T = H / (1 - H) of a unity follower, from
# rows of frequency, re H, im H; the phase of T is unwrapped from the lowest frequency
proc buffer::phase_margin {run} {
    set pi [expr {acos(-1)}]
    set previous {}
    set offset 0.0
    set last_phase {}
    foreach row $run {
        lassign $row frequency re im
        set denominator_re [expr {1.0 - $re}]
        set denominator_im [expr {-$im}]
        set scale [expr {$denominator_re ** 2 + $denominator_im ** 2}]
        if {$scale == 0} {
            error "buffer: closed-loop gain of exactly 1 at $frequency Hz"
        }
        set loop_re [expr {($re * $denominator_re + $im * $denominator_im) / $scale}]
        set loop_im [expr {($im * $denominator_re - $re * $denominator_im) / $scale}]
        set magnitude [expr {hypot($loop_re, $loop_im)}]
        set phase [expr {atan2($loop_im, $loop_re) * 180.0 / $pi + $offset}]
        if {$last_phase ne ""} {
            while {$phase - $last_phase > 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$phase - $last_phase < -180} {
                set phase [expr {$phase + 360}]
                set offset [expr {$offset + 360}]
            }
        }
        set last_phase $phase
        if {[llength $previous]} {
            lassign $previous f0 m0 p0
            if {$m0 >= 1.0 && $magnitude < 1.0} {
                set fraction [expr {log($m0) / (log($m0) - log($magnitude))}]
                return [expr {180.0 + $p0 + $fraction * ($phase - $p0)}]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "buffer: loop gain never falls through 1"
}

# true when |T| stays below 1 over the whole run
proc buffer::below_unity {run} {
    foreach row $run {
        lassign $row frequency re im
        set denominator [expr {hypot(1.0 - $re, $im)}]
        if {$denominator == 0 || hypot($re, $im) >= $denominator} {
            return 0
        }
    }
    return 1
}

# a run whose loop gain never reaches 1 cannot ring, so it is skipped where
# skip_below_unity is set (the replica loop at the top of the range at 1.08 V)
proc buffer::worst_margin {rows {skip_below_unity 0}} {
    set worst {}
    foreach run [buffer::runs $rows] {
        if {$skip_below_unity && [buffer::below_unity $run]} {
            continue
        }
        set margin [buffer::phase_margin $run]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq ""} {
        error "buffer: no run has a loop gain of 1 or more"
    }
    return $worst
}

proc buffer::worst_offset {rows} {
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 1]))}]
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set ac [wave::read_table [file join $env(SIGNOFF_DIR) buffer_ac.txt] {re im}]
    set dc [wave::read_table [file join $env(SIGNOFF_DIR) buffer_dc.txt] {offset}]
    set replica [wave::read_table [file join $env(SIGNOFF_DIR) replica_ac.txt] {re im}]
    puts [format "phase_margin_deg = %.2f" [buffer::worst_margin $ac]]
    puts [format "replica_margin_deg = %.2f" [buffer::worst_margin $replica 1]]
    puts [format "offset_mv = %.3f" [expr {1000.0 * [buffer::worst_offset $dc]}]]
}
