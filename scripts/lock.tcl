source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval lock {
    variable target_hz 916.0e6
    variable ref_hz 28.625e6
    variable stop 2.0e-6
    variable window {1.5e-6 2.0e-6}
    variable tolerance_ppm 200.0
    variable kick_until 150e-9
    # ref's first rising edge and en, both at their half-way points; ref moves
    # earlier by the shift that places the release, en stays put
    variable ref_edge 1.5e-9
    variable en_edge 1.6e-9
    # the run from en to just past the release that reads the vco's phase there
    variable pre_stop 185e-9
    # The model finds the worst phase at release at one end of the vco's
    # cycle (make start-phase, doc/start_phase.rst): the first fb edge at its
    # earliest where the vco starts below 916 MHz and at its latest where it
    # starts above. The release is placed this many cycles inside that end.
    variable phase_guard 0.2
    # solver settings of the run, and of the reference run that they were
    # checked against (make lock-reference)
    variable solver {
        run {options "reltol=1e-3 klu method=trap" step 35p}
        reference {options "" step 15p}
    }
    # supply run (make lock-supply)
    variable supply {
        stop 3.0e-6
        step_time 2.0e-6
        step_v -0.02
        edge 1e-9
        span_periods 14
    }
    variable recovery_ppm {200.0 20.0}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# mean frequency over the window, by the VCO benches' own crossing count
proc lock::frequency {times values from to} {
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[catch {vco::frequency $xs $ys} result]} {
        error "lock: between $from and $to s: $result"
    }
    return $result
}

proc lock::error_ppm {frequency target} {
    return [expr {abs($frequency - $target) / $target * 1e6}]
}

# the time after which the frequency, averaged over each reference period,
# stays within the tolerance until the end; the end itself if it never does
proc lock::lock_time {times values target period tolerance_ppm} {
    return [settle_time [wave::crossings $times $values 0.0 rise] [lindex $times end] \
        $target $period $tolerance_ppm]
}

# as lock_time, from the rising crossings of a run that ends at stop
proc lock::settle_time {edges stop target period tolerance_ppm} {
    if {[llength $edges] < 64} {
        error "lock: only [llength $edges] cycles in the run"
    }
    set cycles [expr {int(round($target * $period))}]
    set settled $stop
    for {set i [expr {[llength $edges] - 1 - $cycles}]} {$i >= 0} {incr i -$cycles} {
        set first [lindex $edges $i]
        set end [lindex $edges [expr {$i + $cycles}]]
        set frequency [expr {$cycles / ($end - $first)}]
        if {[error_ppm $frequency $target] > $tolerance_ppm} {
            return $end
        }
        set settled $first
    }
    return $settled
}

# the vco's phase in cycles at start's first rising crossing, from the vco's
# last rising crossing before it; also that crossing's time and the cycle
proc lock::release_phase {loop_rows edge_rows level} {
    set vco [wave::crossings [wave::column $loop_rows 0] [wave::column $loop_rows 1] 0.0 rise]
    set start [wave::crossings [wave::column $edge_rows 0] [wave::column $edge_rows 3] $level rise]
    if {![llength $start]} {
        error "lock: start never rises"
    }
    set start [lindex $start 0]
    set index -1
    foreach edge $vco {
        if {$edge >= $start} break
        incr index
    }
    if {$index < 0 || $index + 1 >= [llength $vco]} {
        error "lock: no vco crossing either side of start"
    }
    set before [lindex $vco $index]
    set cycle [expr {[lindex $vco [expr {$index + 1}]] - $before}]
    return [list [expr {($start - $before) / $cycle}] $start $cycle $index $vco]
}

# mean vco frequency over the reference period before start's crossing
proc lock::start_frequency {vco start period} {
    set edges {}
    foreach edge $vco {
        if {$edge >= $start - $period && $edge <= $start} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 3} {
        error "lock: fewer than three vco cycles before start"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# ref's shift that moves the release from phase to target: start follows its
# reference edge, so an earlier ref lowers the phase
proc lock::placement {phase target cycle} {
    set cycles [expr {$phase - $target}]
    set cycles [expr {$cycles - floor($cycles)}]
    return [expr {$cycles * $cycle}]
}

# phase difference in cycles, wrapped into -0.5 to 0.5
proc lock::phase_difference {achieved target} {
    set difference [expr {$achieved - $target}]
    return [expr {$difference - round($difference)}]
}

# delay from the ref edge nearest the first fb edge after start to that fb
# edge; positive when fb is late
proc lock::first_fb_offset {times fb ref start level} {
    set released [wave::crossings $times $start $level rise]
    if {![llength $released]} {
        error "lock: start never rises"
    }
    set released [lindex $released 0]
    set first {}
    foreach edge [wave::crossings $times $fb $level rise] {
        if {$edge > $released} {
            set first $edge
            break
        }
    }
    if {$first eq ""} {
        error "lock: no fb edge after start"
    }
    set nearest {}
    foreach edge [wave::crossings $times $ref $level rise] {
        if {$nearest eq "" || abs($edge - $first) < abs($nearest - $first)} {
            set nearest $edge
        }
    }
    if {$nearest eq ""} {
        error "lock: no ref edge"
    }
    return [expr {$first - $nearest}]
}

proc lock::extremes {times values from} {
    set low {}
    set high {}
    foreach t $times v $values {
        if {$t < $from} continue
        if {$low eq "" || $v < $low} { set low $v }
        if {$high eq "" || $v > $high} { set high $v }
    }
    if {$low eq ""} {
        error "lock: no sample after $from s"
    }
    return [list $low $high]
}

# trapezoidal mean over the window, for a non-uniform time grid
proc lock::mean {times values from to} {
    set area 0.0
    set span 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne "" && $t > $from && $t0 < $to} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set area [expr {$area + 0.5 * ($v0 + $v) * ($b - $a)}]
                set span [expr {$span + $b - $a}]
            }
        }
        set t0 $t
        set v0 $v
    }
    if {$span < 0.5 * ($to - $from)} {
        error "lock: the run does not cover $from to $to s"
    }
    return [expr {$area / $span}]
}

# largest reference sideband against the carrier, from a Hann-windowed
# discrete Fourier sum at the three frequencies on a uniform resampling
proc lock::spur_dbc {times values carrier offset from to {step 20e-12}} {
    set samples {}
    set index 0
    set count [expr {int(($to - $from) / $step)}]
    set n [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$from + $k * $step}]
        while {$index < $n - 2 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    if {$count < 100} {
        error "lock: too short a window for a spectrum"
    }
    set powers {}
    foreach frequency [list $carrier [expr {$carrier - $offset}] [expr {$carrier + $offset}]] {
        set re 0.0
        set im 0.0
        set k 0
        foreach sample $samples {
            set hann [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $k / ($count - 1))}]
            set phase [expr {2.0 * acos(-1) * $frequency * $k * $step}]
            set re [expr {$re + $hann * $sample * cos($phase)}]
            set im [expr {$im - $hann * $sample * sin($phase)}]
            incr k
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set carrier_power [lindex $powers 0]
    if {$carrier_power <= 0} {
        error "lock: no carrier"
    }
    set spur [expr {max([lindex $powers 1], [lindex $powers 2])}]
    if {$spur <= 0} {
        set spur [expr {$carrier_power * 1e-20}]
    }
    return [expr {10.0 * log10($spur / $carrier_power)}]
}

# mean frequency of each reference period after a time, as {start end frequency}
proc lock::period_frequencies {edges from target period} {
    set cycles [expr {int(round($target * $period))}]
    set first {}
    for {set i 0} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i] >= $from} {
            set first $i
            break
        }
    }
    if {$first eq ""} {
        error "lock: no crossing after $from s"
    }
    set periods {}
    for {set i $first} {$i + $cycles < [llength $edges]} {incr i $cycles} {
        set start [lindex $edges $i]
        set end [lindex $edges [expr {$i + $cycles}]]
        lappend periods [list $start $end [expr {$cycles / ($end - $start)}]]
    }
    if {[llength $periods] < 2} {
        error "lock: fewer than two reference periods after $from s"
    }
    return $periods
}

# period farthest from the target, as {deviation end}
proc lock::excursion {periods target} {
    set worst {}
    foreach period $periods {
        lassign $period start end frequency
        set deviation [expr {$frequency - $target}]
        if {$worst eq "" || abs($deviation) > abs([lindex $worst 0])} {
            set worst [list $deviation $end]
        }
    }
    if {$worst eq ""} {
        error "lock: no reference period"
    }
    return $worst
}

# time from a moment until the frequency stays within the tolerance. It is 0
# if the frequency never leaves it, and empty if the run ends outside it.
proc lock::recovery {periods target tolerance_ppm from} {
    if {![llength $periods]} {
        error "lock: no reference period"
    }
    set last_out -1
    set index 0
    foreach period $periods {
        if {[error_ppm [lindex $period 2] $target] > $tolerance_ppm} {
            set last_out $index
        }
        incr index
    }
    if {$last_out == [llength $periods] - 1} {
        return {}
    }
    if {$last_out < 0} {
        return 0.0
    }
    return [expr {[lindex $periods $last_out 1] - $from}]
}

# amplitude of one component by a trapezoidal Fourier integral on the
# samples' own grid. The window must hold whole periods of every component.
proc lock::tone_amplitude {times values frequency from to} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    set span 0.0
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne "" && $t > $from && $t0 < $to} {
            set a [expr {max($t0, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set va [expr {$v0 + ($v - $v0) * ($a - $t0) / ($t - $t0)}]
                set vb [expr {$v0 + ($v - $v0) * ($b - $t0) / ($t - $t0)}]
                set re [expr {$re + 0.5 * ($va * cos($w * $a) + $vb * cos($w * $b)) * ($b - $a)}]
                set im [expr {$im + 0.5 * ($va * sin($w * $a) + $vb * sin($w * $b)) * ($b - $a)}]
                set span [expr {$span + $b - $a}]
            }
        }
        set t0 $t
        set v0 $v
    }
    if {$span < 0.999 * ($to - $from)} {
        error "lock: the samples do not cover $from to $to s"
    }
    return [expr {2.0 * hypot($re, $im) / $span}]
}

# signed distance from a level of the farthest sample after a moment
proc lock::deviation {times values level from} {
    set worst {}
    foreach t $times v $values {
        if {$t < $from} continue
        if {$worst eq "" || abs($v - $level) > abs($worst)} {
            set worst [expr {$v - $level}]
        }
    }
    if {$worst eq ""} {
        error "lock: no sample after $from s"
    }
    return $worst
}

# seeded gaussian current samples across the tank while the oscillator starts;
# after kick_until the source is silent, so it sets no more breakpoints
proc lock::kick {seed sigma step until} {
    expr {srand($seed)}
    set points {0 0}
    set count [expr {int(round($until / $step))}]
    for {set i 1} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set u [expr {max(rand(), 1e-12)}]
        set g [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
        lappend points [format %.4g $t] [format %.4g [expr {$sigma * $g}]]
    }
    lappend points [format %.4g $until] 0
    return $points
}

# The bond wire is about 1 mm of 25 um gold, whose 0.1 ohm includes the skin
# effect at a few hundred MHz. Of the 98 pF of decoupling, 79 pF sits behind
# 4.4 ohm of rsil, about 0.6 sqrt(L / 19 pF), to damp the wire's resonance.
# Undamped, the 98 pF would resonate near 510 MHz with a Q of about 32.
proc lock::supply_network {} {
    variable supply
    set step_time [dict get $supply step_time]
    return [format {* the supply: a source at vdd stepping by %+.0f mV at %.3g us, a bond wire to the pin
vsupply vdd_source 0 pwl(0 {vdd} %.6g {vdd} %.6g {vdd%+.4g})
lbond vdd_source vdd_bond 1n
rbond vdd_bond vdd 0.1
* on-chip decoupling: 26 cap_cmim of 50 um square, 21 of them behind the damping rsil
xdecouple vdd 0 cap_cmim w=50u l=50u m=5
xdamp_c vdd vdd_damp cap_cmim w=50u l=50u m=21
xdamp_r vdd_damp 0 0 rsil w=10u l=5u} \
        [expr {[dict get $supply step_v] * 1e3}] [expr {$step_time * 1e6}] $step_time \
        [expr {$step_time + [dict get $supply edge]}] [dict get $supply step_v]]
}

# pin impedance of the supply network alone, from .ac with a unit current
proc lock::supply_impedance {folder} {
    variable ref_hz
    set deck [file join $folder supply_ac.sp]
    set handle [open $deck w]
    puts $handle "* the supply network alone, driven by a unit ac current at the pin"
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle [supply_network]
    puts $handle "iprobe vdd 0 dc 0 ac 1"
    puts $handle ".control"
    puts $handle "ac dec 200 1meg 10g"
    puts $handle "let z = mag(v(vdd))"
    puts $handle "wrdata [file join $folder supply_ac.txt] z"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    file delete [file join $folder supply_ac.txt]
    simulate $deck
    set rows [wave::read_table [file join $folder supply_ac.txt] {z}]
    return [impedance_figures [wave::column $rows 0] [wave::column $rows 1] $ref_hz]
}

# peak frequency, peak and the value at one frequency, interpolated on a log axis
proc lock::impedance_figures {frequencies impedances at} {
    set peak {}
    set value {}
    set f0 {}
    foreach f $frequencies z $impedances {
        if {$peak eq "" || $z > [lindex $peak 1]} {
            set peak [list $f $z]
        }
        if {$f0 ne "" && $f0 <= $at && $f >= $at && $f > $f0} {
            set value [expr {$z0 + ($z - $z0) * log($at / $f0) / log($f / $f0)}]
        }
        set f0 $f
        set z0 $z
    }
    if {$value eq ""} {
        error "lock: the impedance curve does not reach $at Hz"
    }
    return [list {*}$peak $value]
}

proc lock::deck {path band seed {mode run} {stop {}} {shift 0.0}} {
    variable ref_hz
    variable kick_until
    variable ref_edge
    variable en_edge
    variable root
    variable solver
    if {$stop eq ""} {
        set stop $lock::stop
    }
    if {$shift < 0 || $shift >= $ref_edge} {
        error "lock: a ref shift of $shift s is outside 0 to $ref_edge s"
    }
    set settings [dict get $solver [expr {$mode eq "reference" ? "reference" : "run"}]]
    set period [expr {1.0 / $ref_hz}]
    set step $vco::kick_step
    set sigma [vco::kick_sigma [vco::setting SIGNOFF_TEMP 27] $vco::tank_ohm $step]
    set kick [lock::kick $seed $sigma $step $kick_until]
    set band1 [expr {$band >> 1 ? "{vdd}" : 0}]
    set band0 [expr {$band & 1 ? "{vdd}" : 0}]
    set supply [expr {$mode eq "supply" ? [supply_network] : "vsupply vdd 0 {vdd}"}]
    set handle [open $path w]
    puts $handle "* hulver_pll from enable, band $band"
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
    puts $handle ".include [file join $root build netlist hulver_pll.spice]"
    puts $handle [string map [list @PERIOD@ [format %.6g $period] @HIGH@ [format %.6g [expr {$period / 2 - 200e-12}]] \
        @BAND1@ $band1 @BAND0@ $band0 @STOP@ $stop @SUPPLY@ $supply \
        @REF@ [format %.6g [expr {$ref_edge - 100e-12 - $shift}]] \
        @EN0@ [format %.6g [expr {$en_edge - 100e-12}]] @EN1@ [format %.6g [expr {$en_edge + 100e-12}]]] {
@SUPPLY@
* ref from 50 ohm with 200 ps edges; en rises just after a ref edge
vref ref_source 0 pulse(0 {vdd} @REF@ 200p 200p @HIGH@ @PERIOD@)
rref ref_source ref 50
ven en_source 0 pwl(0 0 @EN0@ 0 @EN1@ {vdd})
ren en_source en 50
vband1 band1_source 0 @BAND1@
rband1 band1_source band1 1k
vband0 band0_source 0 @BAND0@
rband0 band0_source band0 1k
xdut vdd 0 en ref band1 band0 lo_p lo_n hulver_pll
* transmitter load
xload_p lo_p 0 cap_cmim w=5.8e-6 l=5.8e-6
xload_n lo_n 0 cap_cmim w=5.8e-6 l=5.8e-6}]
    puts $handle "ikick lo_p lo_n pwl([join $kick { }])"
    if {$mode eq "cold"} {
        # after a cold supply the standby source has charged the filter only this far
        puts $handle ".ic v(xdut.vcp)=0.1 v(xdut.vc2)=0.1 v(xdut.vtune)=0.1"
    }
    # at ss and -20 C the bandgap's pnp at zero current stops the en-low
    # operating point; gmin stepping from the start, with the branches set near
    # their unpowered level, finds it at every corner
    puts $handle ".nodeset v(xdut.xbias.branch_a)=0 v(xdut.xbias.branch_b)=0"
    puts $handle ".options noopiter"
    if {[dict get $settings options] ne ""} {
        puts $handle ".options [dict get $settings options]"
    }
    puts $handle ".tran 10p $stop 0 [dict get $settings step]"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "save v(lo_p) v(lo_n) v(xdut.vcp) v(xdut.vtune) i(vsupply) v(xdut.fb) v(xdut.ref_gated) v(xdut.start) v(xdut.clk)[expr {$mode eq "supply" ? " v(vdd)" : ""}]"
    puts $handle "run"
    puts $handle "let lo = v(lo_p) - v(lo_n)"
    puts $handle "let idd = -i(vsupply)"
    puts $handle "wrdata [file join [file dirname $path] loop.txt] lo v(xdut.vcp) v(xdut.vtune) idd"
    puts $handle "wrdata [file join [file dirname $path] edges.txt] v(xdut.fb) v(xdut.ref_gated) v(xdut.start) v(xdut.clk)"
    if {$mode eq "supply"} {
        puts $handle "wrdata [file join [file dirname $path] supply.txt] v(vdd)"
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# band search at this corner
proc lock::prepare {folder {mode run}} {
    file mkdir $folder
    lassign [vco::search lock_pick] band points
    return [dict create band $band vpre [dict get $points $band vtune] folder $folder mode $mode]
}

# a run from en to just past the release reads the vco's phase there; the
# run itself has ref shifted so that the release falls at the target phase.
# Both have the same seed, and the vco's crossings before the release do not
# depend on ref.
proc lock::place_release {prepared {stop {}}} {
    variable pre_stop
    variable phase_guard
    set folder [dict get $prepared folder]
    set band [dict get $prepared band]
    set mode [dict get $prepared mode]
    set pre [file join $folder pre]
    file mkdir $pre
    file delete [file join $pre loop.txt] [file join $pre edges.txt]
    deck [file join $pre run.sp] $band [vco::seed] $mode $pre_stop
    simulate [file join $pre run.sp]
    set level [expr {[vco::setting SIGNOFF_VDD] / 2.0}]
    lassign [release_phase [wave::read_table [file join $pre loop.txt] {lo vcp vtune idd}] \
        [wave::read_table [file join $pre edges.txt] {fb ref start clk}] $level] phase start cycle index vco
    set start_hz [start_frequency $vco $start [expr {1.0 / $lock::ref_hz}]]
    set target [expr {$start_hz < $lock::target_hz ? 1.0 - $phase_guard : $phase_guard}]
    set shift [placement $phase $target $cycle]
    file delete [file join $folder loop.txt] [file join $folder edges.txt]
    deck [file join $folder run.sp] $band [vco::seed] $mode $stop $shift
    return [dict merge $prepared [dict create deck [file join $folder run.sp] target $target \
        shift $shift pre_phase $phase start_hz $start_hz]]
}

proc lock::simulate {deck} {
    if {[catch {exec ngspice -b $deck >& [file join [file dirname $deck] run.log]} message]} {
        error "lock: ngspice failed: $message"
    }
}

# figures of a finished run, and its waveforms for other measurements. The
# lock time is read up to until, where that is given.
proc lock::measure {folder {until {}}} {
    variable target_hz
    variable ref_hz
    variable stop
    variable window
    variable tolerance_ppm
    set rows [wave::read_table [file join $folder loop.txt] {lo vcp vtune idd}]
    if {[lindex $rows end 0] < $stop * 0.999} {
        error "lock: the run stopped at [lindex $rows end 0] s"
    }
    set times [wave::column $rows 0]
    set lo [wave::column $rows 1]
    set vcp [wave::column $rows 2]
    set vtune [wave::column $rows 3]
    set idd [wave::column $rows 4]
    lassign $window from to

    set frequency [frequency $times $lo $from $to]
    lassign [extremes $times $vcp 175e-9] vcp_min vcp_max
    set figures [dict create]
    dict set figures freq_mhz [format %.6f [expr {$frequency / 1e6}]]
    dict set figures freq_error_ppm [format %.3f [error_ppm $frequency $target_hz]]
    dict set figures idd_ma [format %.4f [expr {[mean $times $idd $from $to] * 1e3}]]
    set lock_times $times
    set lock_lo $lo
    if {$until ne ""} {
        set last [expr {[lsearch -real -sorted -bisect $times $until]}]
        set lock_times [lrange $times 0 $last]
        set lock_lo [lrange $lo 0 $last]
    }
    dict set figures lock_time_us [format %.4f [expr {[lock_time $lock_times $lock_lo $target_hz [expr {1.0 / $ref_hz}] $tolerance_ppm] * 1e6}]]
    dict set figures vtune_start_v [format %.4f [lindex $vtune 0]]
    dict set figures standby_ua [format %.3f [expr {[lindex $idd 0] * 1e6}]]
    dict set figures vcp_min_v [format %.4f $vcp_min]
    dict set figures vcp_max_v [format %.4f $vcp_max]
    dict set figures vtune_lock_v [format %.4f [mean $times $vtune $from $to]]
    set edges [wave::read_table [file join $folder edges.txt] {fb ref start clk}]
    set offset [first_fb_offset [wave::column $edges 0] [wave::column $edges 1] [wave::column $edges 2] \
        [wave::column $edges 3] [expr {[vco::setting SIGNOFF_VDD] / 2.0}]]
    dict set figures first_fb_offset_ns [format %.4f [expr {$offset * 1e9}]]
    dict set figures start_phase [format %.4f [lindex [release_phase $rows $edges \
        [expr {[vco::setting SIGNOFF_VDD] / 2.0}]] 0]]
    dict set figures spur_dbc [format %.2f [spur_dbc $times $lo $frequency $ref_hz $from $to]]
    return [list $figures $rows $edges]
}

# figures of the supply step, with notes and failures
proc lock::supply_figures {folder} {
    variable supply
    variable target_hz
    variable ref_hz
    variable recovery_ppm
    set stop [dict get $supply stop]
    set step [dict get $supply step_time]
    set period [expr {1.0 / $ref_hz}]
    set span [expr {[dict get $supply span_periods] * $period}]
    set rows [wave::read_table [file join $folder loop.txt] {lo vcp vtune idd}]
    set pins [wave::read_table [file join $folder supply.txt] {vdd}]
    foreach table [list $rows $pins] {
        if {[lindex $table end 0] < $stop * 0.999} {
            error "lock: the supply run stopped at [lindex $table end 0] s"
        }
    }
    set edges [wave::crossings [wave::column $rows 0] [wave::column $rows 1] 0.0 rise]
    set figures [dict create]
    set notes {}
    set failures {}

    set before {}
    foreach entry [period_frequencies $edges [expr {$step - $span}] $target_hz $period] {
        if {[lindex $entry 1] <= $step} {
            lappend before $entry
        }
    }
    lassign [excursion $before $target_hz] deviation
    dict set figures error_before_step_ppm [format %.1f [expr {abs($deviation) / $target_hz * 1e6}]]
    set periods [period_frequencies $edges $step $target_hz $period]
    lassign [excursion $periods $target_hz] deviation at
    dict set figures freq_excursion_mhz [format %.4f [expr {$deviation / 1e6}]]
    dict set figures freq_excursion_ppm [format %.1f [expr {$deviation / $target_hz * 1e6}]]
    dict set figures freq_excursion_at_us [format %.4f [expr {($at - $step) * 1e6}]]
    foreach tolerance $recovery_ppm {
        set back [recovery $periods $target_hz $tolerance $step]
        if {$back eq ""} {
            set note [format "not back within %.0f ppm by %.2f us" $tolerance [expr {$stop * 1e6}]]
            lappend notes $note
            if {$tolerance == [lindex $recovery_ppm 0]} {
                lappend failures "lock: after the supply step the frequency is $note"
            }
        } else {
            dict set figures recovery_[format %.0f $tolerance]ppm_us [format %.4f [expr {$back * 1e6}]]
        }
    }

    set times [wave::column $pins 0]
    set values [wave::column $pins 1]
    set level [mean $times $values [expr {$step - $span}] $step]
    dict set figures pin_before_v [format %.5f $level]
    dict set figures pin_ripple_fref_mv [format %.4f [expr {[tone_amplitude $times $values $ref_hz [expr {$step - $span}] $step] * 1e3}]]
    set first [lsearch -real -sorted -bisect $times [expr {$step - $span}]]
    set last [lsearch -real -sorted -bisect $times $step]
    lassign [extremes [lrange $times $first $last] [lrange $values $first $last] 0] low high
    dict set figures pin_ripple_pp_mv [format %.3f [expr {($high - $low) * 1e3}]]
    dict set figures pin_excursion_mv [format %.3f [expr {[deviation $times $values $level $step] * 1e3}]]
    dict set figures pin_settled_mv [format %.3f [expr {([mean $times $values [expr {$stop - $span}] $stop] - $level) * 1e3}]]
    return [list $figures $notes $failures]
}

proc lock::run {{mode run}} {
    variable phase_guard
    variable supply
    set folder [file join [vco::setting SIGNOFF_DIR] loop]
    set stop [expr {$mode eq "supply" ? [dict get $supply stop] : ""}]
    set prepared [place_release [prepare $folder $mode] $stop]
    puts "band_pick = [dict get $prepared band]"
    puts "vpre_v = [format %.4f [dict get $prepared vpre]]"
    if {$mode eq "supply"} {
        lassign [supply_impedance $folder] peak_hz peak_ohm ref_ohm
        puts "supply_peak_ohm = [format %.3f $peak_ohm]"
        puts "supply_peak_mhz = [format %.1f [expr {$peak_hz / 1e6}]]"
        puts "supply_fref_ohm = [format %.4f $ref_ohm]"
    }
    simulate [dict get $prepared deck]
    set until [expr {$mode eq "supply" ? [dict get $supply step_time] : ""}]
    set figures [lindex [measure $folder $until] 0]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    set target [dict get $prepared target]
    puts "start_freq_mhz = [format %.3f [expr {[dict get $prepared start_hz] / 1e6}]]"
    puts "start_phase_target = [format %.4f $target]"
    puts "ref_shift_ns = [format %.4f [expr {[dict get $prepared shift] * 1e9}]]"
    set failures {}
    if {$mode eq "supply"} {
        lassign [supply_figures $folder] step_figures notes failures
        dict for {name value} $step_figures {
            puts "$name = $value"
        }
        foreach note $notes {
            puts "note: $note"
        }
    }
    set miss [phase_difference [dict get $figures start_phase] $target]
    if {abs($miss) > $phase_guard} {
        lappend failures [format "lock: the release fell at phase %.3f, %.3f cycles from the target %.3f" \
            [dict get $figures start_phase] $miss $target]
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [expr {[llength $argv] ? [lindex $argv 0] : "run"}]
    if {$mode ni {run cold reference supply}} {
        puts stderr "lock: unknown mode '$mode'"
        exit 1
    }
    if {[catch {lock::run $mode} message]} {
        puts stderr $message
        exit 1
    }
}
