source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval tune {
    namespace export grid span slope_min cover_margin slope_at
    variable low_v 0.3
    variable high_v 0.85
    variable cover_low 890.0
    variable cover_high 945.0
}

# fixed points from 0 V to vdd, with vpre and its neighbours for the slope there
proc tune::grid {vdd vpre {step 0.05}} {
    set levels {}
    foreach level [list [expr {$vpre - $step}] $vpre [expr {$vpre + $step}]] {
        lappend levels [expr {round($level * 1000) / 1000.0}]
    }
    foreach level [list 0.0 0.15 0.3 0.4 0.5 0.6 0.7 0.85 1.0 $vdd] {
        if {$level > $vdd} continue
        set near 0
        foreach kept [lrange $levels 0 2] {
            if {abs($level - $kept) < 0.035 && $level != 0.3 && $level != 0.85} {
                set near 1
            }
        }
        if {!$near} {
            lappend levels $level
        }
    }
    return [lsort -real -unique $levels]
}

# lowest and highest frequency of a band over low_v to high_v
proc tune::span {levels frequencies} {
    variable low_v
    variable high_v
    set kept {}
    foreach level $levels frequency $frequencies {
        if {$level >= $low_v - 1e-9 && $level <= $high_v + 1e-9} {
            lappend kept $frequency
        }
    }
    if {[llength $kept] < 2} {
        error "tune: fewer than two points from $low_v to $high_v V"
    }
    set kept [lsort -real $kept]
    return [list [lindex $kept 0] [lindex $kept end]]
}

# smallest slope between neighbouring points over low_v to high_v
proc tune::slope_min {levels frequencies} {
    variable low_v
    variable high_v
    set pairs {}
    foreach level $levels frequency $frequencies {
        if {$level >= $low_v - 1e-9 && $level <= $high_v + 1e-9} {
            lappend pairs [list $level $frequency]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    if {[llength $pairs] < 2} {
        error "tune: fewer than two points from $low_v to $high_v V"
    }
    set worst {}
    foreach first [lrange $pairs 0 end-1] second [lrange $pairs 1 end] {
        lassign $first v0 f0
        lassign $second v1 f1
        set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        if {$worst eq "" || $slope < $worst} {
            set worst $slope
        }
    }
    return $worst
}

# slope across the two points either side of a level
proc tune::slope_at {levels frequencies level} {
    set below {}
    set above {}
    foreach v $levels f $frequencies {
        if {$v < $level - 1e-9 && ($below eq "" || $v > [lindex $below 0])} {
            set below [list $v $f]
        }
        if {$v > $level + 1e-9 && ($above eq "" || $v < [lindex $above 0])} {
            set above [list $v $f]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "tune: no points either side of $level V"
    }
    return [expr {([lindex $above 1] - [lindex $below 1]) / double([lindex $above 0] - [lindex $below 0])}]
}

# worst over f in [low, high] of the best band's distance inside its span;
# the function is piecewise linear, so its minimum lies at an end of the
# interval, the middle of a span or where one span's rise meets another's fall
proc tune::cover_margin {spans {low {}} {high {}}} {
    variable cover_low
    variable cover_high
    if {$low eq ""} {
        set low $cover_low
    }
    if {$high eq ""} {
        set high $cover_high
    }
    if {![llength $spans]} {
        error "tune: no band spans"
    }
    set candidates [list $low $high]
    foreach first $spans {
        foreach second $spans {
            lappend candidates [expr {([lindex $first 0] + [lindex $second 1]) / 2.0}]
        }
    }
    set worst {}
    foreach frequency $candidates {
        if {$frequency < $low || $frequency > $high} continue
        set best {}
        foreach span $spans {
            lassign $span bottom top
            set inside [expr {min($frequency - $bottom, $top - $frequency)}]
            if {$best eq "" || $inside > $best} {
                set best $inside
            }
        }
        if {$worst eq "" || $best < $worst} {
            set worst $best
        }
    }
    return $worst
}

proc tune::run {} {
    set vdd [vco::setting SIGNOFF_VDD]
    set vpre [expr {round(($vdd - 0.6) * 1000) / 1000.0}]
    set levels [grid $vdd $vpre]
    set results [vco::sweep {0 1 2 3} $levels 80e-9 30e-9 tune]

    set spans {}
    set slopes {}
    set at_vpre {}
    set amplitude_min {}
    foreach band {0 1 2 3} {
        set frequencies {}
        foreach point [dict get $results $band] {
            lappend frequencies [expr {[dict get $point frequency] / 1e6}]
            set amplitude [dict get $point amplitude]
            if {$amplitude_min eq "" || $amplitude < $amplitude_min} {
                set amplitude_min $amplitude
            }
        }
        set span [span $levels $frequencies]
        lappend spans $span
        lappend slopes [slope_min $levels $frequencies]
        dict set at_vpre $band [expr {[lindex $frequencies [lsearch -real $levels $vpre]] * 1e6}]
        dict set kvco $band [slope_at $levels $frequencies $vpre]
        foreach level $levels frequency $frequencies {
            puts [format "f_band%d_%04.0fmv_mhz = %.3f" $band [expr {$level * 1000}] $frequency]
        }
        puts [format "f_low_band%d_mhz = %.3f" $band [lindex $span 0]]
        puts [format "f_high_band%d_mhz = %.3f" $band [lindex $span 1]]
        puts [format "f_vpre_band%d_mhz = %.3f" $band [expr {[dict get $at_vpre $band] / 1e6}]]
    }
    set pick [vco::pick_band $at_vpre]

    puts [format "cover_margin_mhz = %.3f" [cover_margin $spans]]
    puts [format "slope_min_mhz_per_v = %.3f" [tcl::mathfunc::min {*}$slopes]]
    puts [format "kvco_mhz_per_v = %.3f" [dict get $kvco $pick]]
    puts "band_pick = $pick"
    puts [format "amplitude_min_v = %.4f" $amplitude_min]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tune::run} message]} {
        puts stderr "tune: $message"
        exit 1
    }
}
