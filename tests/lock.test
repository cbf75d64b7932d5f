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

# rising crossing times of a vco that runs at 916 MHz, then at each offset in
# ppm for the given number of reference periods of 32 cycles, then at 916 MHz
proc stepped_edges {offsets {before 20} {after 20}} {
    set edges {}
    set t 0.0
    set schedule [list 0.0 $before]
    foreach {ppm periods} $offsets {
        lappend schedule $ppm $periods
    }
    lappend schedule 0.0 $after
    foreach {ppm periods} $schedule {
        set cycle [expr {1.0 / (916.0e6 * (1.0 + $ppm * 1e-6))}]
        for {set i 0} {$i < 32 * $periods} {incr i} {
            lappend edges $t
            set t [expr {$t + $cycle}]
        }
    }
    lappend edges $t
    return $edges
}

set period_s [expr {1 / 28.625e6}]

test lock-21 {one frequency a reference period, from the first crossing after a time} -body {
    set edges [stepped_edges {1000.0 3} 4 4]
    set periods [lock::period_frequencies $edges [lindex $edges 128] 916.0e6 $period_s]
    list [llength $periods] [lmap p $periods {format %.1f [expr {abs([lindex $p 2] / 916.0e6 - 1) < 1e-9 ? 0 : ([lindex $p 2] / 916.0e6 - 1) * 1e6}]}]
} -result {7 {1000.0 1000.0 1000.0 0.0 0.0 0.0 0.0}}

test lock-22 {fewer than two periods after the time fails} -body {
    set edges [stepped_edges {} 2 1]
    lock::period_frequencies $edges [lindex $edges 64] 916.0e6 $period_s
} -returnCodes error -match glob -result {*fewer than two reference periods*}

test lock-23 {excursion keeps its sign, the larger of unequal deviations in both orders} -body {
    set up [lock::period_frequencies [stepped_edges {-500.0 2 800.0 2}] 0 916.0e6 $period_s]
    set down [lock::period_frequencies [stepped_edges {500.0 2 -800.0 2}] 0 916.0e6 $period_s]
    list [format %.4f [expr {[lindex [lock::excursion $up 916.0e6] 0] / 1e6}]] \
        [format %.4f [expr {[lindex [lock::excursion $down 916.0e6] 0] / 1e6}]]
} -result {0.7328 -0.7328}

test lock-24 {recovery to 200 and to 20 ppm from the step} -body {
    set edges [stepped_edges {2000.0 3 150.0 4 15.0 5}]
    set step [lindex $edges [expr {20 * 32}]]
    set periods [lock::period_frequencies $edges $step 916.0e6 $period_s]
    # three periods at 2000 ppm, then four at 150 ppm
    list [format %.3f [expr {[lock::recovery $periods 916.0e6 200.0 $step] * 1e9}]] \
        [format %.3f [expr {[lock::recovery $periods 916.0e6 20.0 $step] * 1e9}]] \
        [lock::recovery $periods 916.0e6 2500.0 $step] \
        [format %.3f [expr {(96 / (916.0e6 * 1.002)) * 1e9}]] \
        [format %.3f [expr {(96 / (916.0e6 * 1.002) + 128 / (916.0e6 * 1.00015)) * 1e9}]]
} -result {104.594 244.311 0.0 104.594 244.311}

test lock-25 {a run that ends outside the tolerance has no recovery} -body {
    set edges [stepped_edges {300.0 5} 20 0]
    set step [lindex $edges [expr {20 * 32}]]
    lock::recovery [lock::period_frequencies $edges $step 916.0e6 $period_s] 916.0e6 200.0 $step
} -result {}

# samples of a level with a component at f, its eighth harmonic and the given
# amplitudes, on a grid whose step alternates between 20 and 35 ps
proc rippled {level amplitude harmonic f stop} {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr {$level + $amplitude * sin(2 * acos(-1) * $f * $t + 0.7) \
            + $harmonic * cos(2 * acos(-1) * 8 * $f * $t)}]
        set t [expr {$t + ([incr k] % 2 ? 20e-12 : 35e-12)}]
    }
    return [list $times $values]
}

test lock-26 {amplitude of the reference component on a non-uniform grid, beside a harmonic} -body {
    lassign [rippled 1.2 2e-3 5e-3 28.625e6 0.6e-6] times values
    format %.4f [expr {[lock::tone_amplitude $times $values 28.625e6 [expr {2 * $period_s}] [expr {16 * $period_s}]] * 1e3}]
} -result 2.0000

test lock-27 {a window that the samples do not cover fails} -body {
    lassign [rippled 1.2 2e-3 0 28.625e6 0.2e-6] times values
    lock::tone_amplitude $times $values 28.625e6 0.1e-6 0.5e-6
} -returnCodes error -match glob -result {*do not cover*}

test lock-28 {deviation from a level after a time keeps its sign, in both orders} -body {
    set times {0 1 2 3 4 5}
    list [format %.3f [lock::deviation $times {1.0 1.5 0.99 1.004 0.992 0.995} 1.0 2]] \
        [format %.3f [lock::deviation $times {1.0 0.5 1.01 0.996 1.008 1.005} 1.0 2]]
} -result {-0.010 0.010}

test lock-29 {no sample after the time fails} -body {
    lock::deviation {0 1 2} {1 1 1} 1.0 3
} -returnCodes error -match glob -result {*no sample after*}

test lock-30 {impedance peak and its value at a frequency on a log axis} -body {
    lassign [lock::impedance_figures {1e6 1e7 1e8 1e9} {0.1 1.0 9.0 3.0} 3.16227766e7] f peak at
    list $f $peak [format %.3f $at]
} -result {1e8 9.0 5.000}

test lock-31 {an impedance curve short of the frequency fails} -body {
    lock::impedance_figures {1e6 1e7} {0.1 1.0} 2e7
} -returnCodes error -match glob -result {*does not reach*}

test lock-32 {the supply network: a source stepping down 20 mV at 2 us, the wire, the decoupling} -body {
    set text [lock::supply_network]
    list [regexp -line -inline {^vsupply .*$} $text] [regexp -line -inline {^lbond .*$} $text] \
        [regexp -all -line {^x.* cap_cmim } $text] [regexp -all -line {^x.* rsil } $text]
} -result {{{vsupply vdd_source 0 pwl(0 {vdd} 2e-06 {vdd} 2.001e-06 {vdd-0.02})}} {{lbond vdd_source vdd_bond 1n}} 2 1}

cleanupTests
