package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts lock.tcl]

# a sine whose frequency steps from f1 to f2 at tstep, phase continuous
proc stepped_sine {f1 f2 tstep stop step} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        if {$t < $tstep} {
            set phase [expr {2 * $pi * $f1 * $t}]
        } else {
            set phase [expr {2 * $pi * ($f1 * $tstep + $f2 * ($t - $tstep))}]
        }
        lappend times $t
        lappend values [expr {sin($phase)}]
    }
    return [list $times $values]
}

# carrier with two amplitude sidebands of the given levels in dBc
proc sidebands {carrier offset lower_dbc upper_dbc stop step} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set lower [expr {pow(10, $lower_dbc / 20.0)}]
    set upper [expr {pow(10, $upper_dbc / 20.0)}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {sin(2 * $pi * $carrier * $t) + $lower * sin(2 * $pi * ($carrier - $offset) * $t) \
            + $upper * sin(2 * $pi * ($carrier + $offset) * $t)}]
    }
    return [list $times $values]
}

test lock-1 {frequency of a known sine, from interpolated crossings} -body {
    lassign [stepped_sine 916.0e6 916.0e6 1.0 0.2e-6 15e-12] times values
    set f [lock::frequency $times $values 0.05e-6 0.2e-6]
    expr {abs($f - 916.0e6) < 916.0e6 * 2e-6}
} -result 1

test lock-2 {a window with no oscillation fails} -body {
    lock::frequency {0 1e-9 2e-9 3e-9} {0.1 0.2 0.3 0.4} 0 3e-9
} -returnCodes error -match glob -result {*fewer than three cycles*}

test lock-3 {error is a magnitude in ppm on both sides} -body {
    list [format %.2f [lock::error_ppm 916.1e6 916.0e6]] [format %.2f [lock::error_ppm 915.9e6 916.0e6]]
} -result {109.17 109.17}

test lock-4 {lock time is where the frequency steps onto the target} -body {
    lassign [stepped_sine 918.0e6 916.0e6 0.3e-6 0.6e-6 20e-12] times values
    set t [lock::lock_time $times $values 916.0e6 [expr {1 / 28.625e6}] 200.0]
    expr {$t > 0.29e-6 && $t < 0.34e-6}
} -result 1

test lock-5 {a run that never settles reports its end} -body {
    lassign [stepped_sine 918.0e6 918.0e6 0.3e-6 0.3e-6 20e-12] times values
    expr {[lock::lock_time $times $values 916.0e6 [expr {1 / 28.625e6}] 200.0] >= 0.29e-6}
} -result 1

test lock-6 {extremes after a time, unequal values in both orders} -body {
    list [lock::extremes {0 1 2 3 4} {9 0.2 0.8 0.5 0.3} 1] [lock::extremes {0 1 2 3 4} {9 0.8 0.2 0.3 0.5} 1]
} -result {{0.2 0.8} {0.2 0.8}}

test lock-7 {mean over a window of a non-uniform grid} -body {
    lock::mean {0 1 3 4} {0 1 3 4} 1 3
} -result 2.0

test lock-8 {mean of a window the run does not reach fails} -body {
    lock::mean {0 1 2} {1 1 1} 5 6
} -returnCodes error -match glob -result {*does not cover*}

test lock-9 {spur level, larger sideband below the carrier} -body {
    lassign [sidebands 916.0e6 28.625e6 -40.0 -50.0 0.5e-6 20e-12] times values
    format %.1f [lock::spur_dbc $times $values 916.0e6 28.625e6 0 0.5e-6]
} -result -40.0

test lock-10 {spur level, larger sideband above the carrier} -body {
    lassign [sidebands 916.0e6 28.625e6 -50.0 -40.0 0.5e-6 20e-12] times values
    format %.1f [lock::spur_dbc $times $values 916.0e6 28.625e6 0 0.5e-6]
} -result -40.0

test lock-11 {the kick repeats for a seed and has the asked spread} -body {
    set a [lock::kick 7 1e-6 100e-12 200e-9]
    set b [lock::kick 7 1e-6 100e-12 200e-9]
    set sum 0.0
    set count 0
    foreach {t i} [lrange $a 2 end-2] {
        set sum [expr {$sum + $i * $i}]
        incr count
    }
    list [expr {$a eq $b}] [expr {abs(sqrt($sum / $count) - 1e-6) < 0.1e-6}] [lrange $a end-1 end]
} -result {1 1 {2e-07 0}}

# square waves of 0 and 1 with 10 ps edges, rising at the given times
proc pulses {rises width stop} {
    set times {0.0}
    set values {0.0}
    foreach rise $rises {
        lappend times [expr {$rise - 5e-12}] [expr {$rise + 5e-12}] \
            [expr {$rise + $width - 5e-12}] [expr {$rise + $width + 5e-12}]
        lappend values 0.0 1.0 1.0 0.0
    }
    lappend times $stop
    lappend values 0.0
    return [list $times $values]
}

# fb, ref and start on one time grid, from their edge times
proc edges {fb ref start stop} {
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 5e-12}]} {
        lappend grid $t
    }
    set columns {}
    foreach wave [list $fb $ref $start] {
        lassign $wave times values
        set column {}
        set i 0
        foreach t $grid {
            while {$i < [llength $times] - 2 && [lindex $times [expr {$i + 1}]] <= $t} {
                incr i
            }
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + 1}]]
            set v0 [lindex $values $i]
            set v1 [lindex $values [expr {$i + 1}]]
            lappend column [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        }
        lappend columns $column
    }
    return [list $grid {*}$columns]
}

test lock-12 {first fb edge late on its ref edge, and an fb edge before start ignored} -body {
    set wave [edges [pulses {20e-9 71.2e-9 106.1e-9} 10e-9 130e-9] [pulses {0 35e-9 70e-9 105e-9} 10e-9 130e-9] \
        [pulses {36e-9} 90e-9 130e-9] 130e-9]
    format %.3f [expr {[lock::first_fb_offset {*}$wave 0.5] * 1e9}]
} -result 1.200

test lock-13 {first fb edge early on its ref edge gives a negative offset} -body {
    set wave [edges [pulses {68.3e-9 103.3e-9} 10e-9 130e-9] [pulses {0 35e-9 70e-9 105e-9} 10e-9 130e-9] \
        [pulses {36e-9} 90e-9 130e-9] 130e-9]
    format %.3f [expr {[lock::first_fb_offset {*}$wave 0.5] * 1e9}]
} -result -1.700

test lock-14 {no start fails} -body {
    set wave [edges [pulses {71.2e-9} 10e-9 130e-9] [pulses {0 35e-9 70e-9} 10e-9 130e-9] \
        [pulses {} 90e-9 130e-9] 130e-9]
    lock::first_fb_offset {*}$wave 0.5
} -returnCodes error -match glob -result {*start never rises*}

test lock-15 {kick times rise strictly up to the silent end} -body {
    set points [lock::kick 3 1e-6 100e-12 150e-9]
    set times {}
    foreach {t i} $points {
        lappend times $t
    }
    set rising 1
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b <= $a} {
            set rising 0
        }
    }
    list $rising [llength $times] [lrange $points end-1 end]
} -result {1 1501 {1.5e-07 0}}

test lock-16 {ref shift that places the release, both sides of the target} -body {
    list [format %.1f [expr {[lock::placement 0.6 0.1 1e-9] * 1e12}]] \
        [format %.1f [expr {[lock::placement 0.1 0.6 1e-9] * 1e12}]]
} -result {500.0 500.0}

test lock-17 {ref shift that places the release, unequal distances} -body {
    list [format %.1f [expr {[lock::placement 0.7 0.1 1e-9] * 1e12}]] \
        [format %.1f [expr {[lock::placement 0.1 0.7 1e-9] * 1e12}]]
} -result {600.0 400.0}

test lock-18 {phase difference wrapped into half a cycle either way} -body {
    lmap pair {{0.95 0.05} {0.05 0.95} {0.3 0.1}} {format %.2f [lock::phase_difference {*}$pair]}
} -result {-0.10 0.10 0.20}

test lock-19 {vco frequency over the reference period before start} -body {
    set edges {}
    for {set i 0} {$i < 200} {incr i} {
        lappend edges [expr {$i / 900e6}]
    }
    format %.3f [expr {[lock::start_frequency $edges 150e-9 [expr {1 / 28.625e6}]] / 1e6}]
} -result 900.000

test lock-20 {too few vco cycles before start fails} -body {
    lock::start_frequency {1e-9 2e-9} 150e-9 [expr {1 / 28.625e6}]
} -returnCodes error -match glob -result {*fewer than three*}

cleanupTests
