source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval tune {
    namespace export grid span slope_min cover_margin slope_at lock_point pushing ripple_mv
    variable low_v 0.3
    variable high_v 0.85
    variable cover_low 890.0
    variable cover_high 945.0
    # pushing runs
    variable push_step 0.02
    variable push_start 80e-9
    variable push_dwell 30e-9
    # ripple for the reference spur
    variable ripple_offset_hz 28.625e6
    variable ripple_dbc -50.0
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

# vtune where a curve, linear between its points, rises through the target.
# Of several rising crossings the one nearest vpre is taken, because the loop
# starts there.
proc tune::lock_point {levels frequencies target near} {
    if {[llength $levels] != [llength $frequencies] || [llength $levels] < 2} {
        error "tune: a curve needs two or more points, each with a frequency"
    }
    foreach value [list {*}$levels {*}$frequencies $target $near] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "tune: '$value' is not a number"
        }
    }
    set pairs [lsort -real -index 0 [lmap level $levels frequency $frequencies {list $level $frequency}]]
    set best {}
    foreach first [lrange $pairs 0 end-1] second [lrange $pairs 1 end] {
        lassign $first v0 f0
        lassign $second v1 f1
        if {$f1 <= $f0 || $target < $f0 || $target > $f1} continue
        set level [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        if {$best eq "" || abs($level - $near) < abs($best - $near)} {
            set best $level
        }
    }
    if {$best eq ""} {
        error "tune: the curve does not rise through $target MHz from [lindex $pairs 0 0] to [lindex $pairs end 0] V"
    }
    return $best
}

# df/dvdd in MHz/V from the frequencies at vdd + step and vdd - step
proc tune::pushing {high low step} {
    if {$step <= 0} {
        error "tune: the supply step must be positive"
    }
    return [expr {($high - $low) / (2.0 * $step)}]
}

# ripple amplitude (mV) at offset whose narrow-band FM sideband,
# 20 log10(pushing A / (2 offset)), reaches dbc. The loop gain at the offset
# is taken as negligible, so the vco is pushed as if it ran free.
proc tune::ripple_mv {pushing_mhz_per_v {offset {}} {dbc {}}} {
    variable ripple_offset_hz
    variable ripple_dbc
    if {$offset eq ""} {
        set offset $ripple_offset_hz
    }
    if {$dbc eq ""} {
        set dbc $ripple_dbc
    }
    foreach value [list $pushing_mhz_per_v $offset $dbc] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "tune: '$value' is not a number"
        }
    }
    if {$pushing_mhz_per_v == 0 || $offset <= 0} {
        error "tune: no ripple limit without pushing and a positive offset"
    }
    return [expr {2.0 * $offset * pow(10.0, $dbc / 20.0) / (abs($pushing_mhz_per_v) * 1e6) * 1e3}]
}

# loaded vco frequencies with vtune held at level and the whole supply
# push_step above and below vdd
proc tune::push_run {band level} {
    variable push_step
    variable push_start
    variable push_dwell
    set decks {}
    foreach {name offset} [list high $push_step low [expr {-$push_step}]] {
        set folder [file join [vco::setting SIGNOFF_DIR] push_$name]
        file mkdir $folder
        file delete [file join $folder tank.txt]
        set deck [file join $folder run.sp]
        set stop [vco::deck $deck $band [list $level] $push_start $push_dwell $offset]
        lappend decks $deck
    }
    vco::run_decks $decks
    set frequencies {}
    foreach deck $decks {
        set rows [wave::read_table [file join [file dirname $deck] tank.txt] {vd vtune}]
        if {[lindex $rows end 0] < $stop * 0.999} {
            error "tune: the pushing run $deck stopped at [lindex $rows end 0] s"
        }
        lappend frequencies [dict get [lindex [vco::settle $rows $push_start $push_dwell 1] 0] frequency]
    }
    return $frequencies
}

proc tune::run {} {
    variable push_step
    set vdd [vco::setting SIGNOFF_VDD]
    set vpre [expr {round(($vdd - 0.6) * 1000) / 1000.0}]
    set levels [grid $vdd $vpre]
    set results [vco::sweep {0 1 2 3} $levels 80e-9 30e-9 tune]

    set spans {}
    set slopes {}
    set at_vpre {}
    set curves {}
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
        dict set curves $band $frequencies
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

    # pushing at the lock point of the picked band
    set lock_v [lock_point $levels [dict get $curves $pick] [expr {$vco::target_hz / 1e6}] $vpre]
    lassign [push_run $pick $lock_v] high low
    set high [expr {$high / 1e6}]
    set low [expr {$low / 1e6}]
    set pushing [pushing $high $low $push_step]
    set step_mv [expr {round($push_step * 1000)}]
    puts [format "lock_vtune_v = %.4f" $lock_v]
    puts [format "kvco_lock_mhz_per_v = %.3f" [slope_at $levels [dict get $curves $pick] $lock_v]]
    puts [format "f_vdd_plus_%dmv_mhz = %.3f" $step_mv $high]
    puts [format "f_vdd_minus_%dmv_mhz = %.3f" $step_mv $low]
    puts [format "pushing_mhz_per_v = %.2f" $pushing]
    puts [format "ripple_50dbc_mv = %.3f" [ripple_mv $pushing]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tune::run} message]} {
        puts stderr "tune: $message"
        exit 1
    }
}
