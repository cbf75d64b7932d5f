source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval vco {
    namespace export kick_sigma circuit deck run_decks frequency amplitude envelope \
        settle levels sweep oscillate pick_band search
    variable boltzmann 1.380649e-23
    variable kick_step 100e-12
    variable tank_ohm 460.0
    variable target_hz 916.0e6
}

proc vco::setting {name {default {}}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        error "vco: $name is not set"
    }
    return $default
}

proc vco::seed {} {
    set seed [setting SIGNOFF_SEED 1]
    if {![string is integer -strict $seed]} {
        error "vco: seed '$seed' is not an integer"
    }
    return $seed
}

# rms of gaussian current samples, one every step, whose white density up to
# 1 / (2 step) equals the tank's thermal noise 4kT / Rp; every sample is a
# breakpoint, so the step is 100 ps and not finer, which slowed runs 3.5 times
proc vco::kick_sigma {celsius ohm step} {
    variable boltzmann
    if {$ohm <= 0 || $step <= 0} {
        error "vco: tank resistance and step must be positive"
    }
    set kelvin [expr {$celsius + 273.15}]
    return [expr {sqrt(4.0 * $boltzmann * $kelvin / $ohm / (2.0 * $step))}]
}

# loaded vco with its coil, the prescaler dividing and the lo load; en, start
# and the band pins come from cmos-like sources through 1 kohm. start rises
# once the bias and the tail filter have settled, as the start timer does in
# the loop, since the core's tail filter holds its gate from then on. A
# supply offset in volts moves every source at {vdd} by that much.
proc vco::circuit {band vtune_node {enable {}} {supply_offset 0}} {
    variable kick_step
    variable tank_ohm
    if {$supply_offset != 0} {
        return [string map [list "{vdd}" [format "{vdd%+.4g}" $supply_offset]] [circuit $band $vtune_node $enable]]
    }
    if {$band ni {0 1 2 3}} {
        error "vco: band code '$band' is not 0 to 3"
    }
    set band1 [expr {$band >> 1 ? "{vdd}" : 0}]
    set band0 [expr {$band & 1 ? "{vdd}" : 0}]
    if {$enable eq ""} {
        set enable "{vdd}"
    }
    set sigma [kick_sigma [setting SIGNOFF_TEMP 27] $tank_ohm $kick_step]
    # wiring outside the core: 100 fF a side, or the wire parameter of a run
    # that checks the band plan's margin against it
    set wire [setting SIGNOFF_WIRE 100f]
    return [string map [list @BAND1@ $band1 @BAND0@ $band0 @ENABLE@ $enable @VTUNE@ $vtune_node \
        @STEP@ $kick_step @SIGMA@ [format %.4g $sigma] @WIRE@ $wire] {
vsupply vdd 0 {vdd}
ven en_source 0 @ENABLE@
ren en_source en 1k
vstart start_source 0 pwl(0 0 70n 0 70.2n {vdd})
rstart start_source start 1k
vband1 band1_source 0 @BAND1@
rband1 band1_source band1 1k
vband0 band0_source 0 @BAND0@
rband0 band0_source band0 1k

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xvco vdd 0 tank_p tank_n @VTUNE@ band1 band0 ivco start vco_core
xcoil tank_p tank_n vdd coil
xwire_p tank_p 0 cparasitic C=@WIRE@
xwire_n tank_n 0 cparasitic C=@WIRE@
xprescaler vdd 0 tank_p tank_n start idiv outp outn prescaler
xload_outp outp 0 cparasitic C=20f
xload_outn outn 0 cparasitic C=20f
xlo_p tank_p 0 cap_cmim w=5.8u l=5.8u m=1
xlo_n tank_n 0 cap_cmim w=5.8u l=5.8u m=1

* mirror inputs of the blocks left out
xconv_load iconv iconv 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xcp_load icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xamp_load iamp iamp 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* devices are silent in transient, so the tank starts from a seeded sample of its own thermal noise
ikick tank_p tank_n dc 0 trrandom(2 @STEP@ 0 @SIGMA@ 0)
}]
}

# vtune levels held for dwell each, with 1 ns steps between them
proc vco::levels {levels start dwell} {
    if {![llength $levels]} {
        error "vco: no vtune level"
    }
    set points [list 0 [lindex $levels 0]]
    set time $start
    foreach level $levels {
        lappend points [format %.4g $time] $level
        set time [expr {$time + $dwell}]
        lappend points [format %.4g [expr {$time - 1e-9}]] $level
    }
    return [list $points $time]
}

# vtune is held at each level in turn from a source through 1.4 kohm (the
# loop filter's R3); start is the time of the first step, after start-up.
# The level vpre takes vtune from the bias's own vpre through the same 1.4 kohm.
# A supply offset moves the whole supply (vco::circuit).
proc vco::deck {path band levels {start 80e-9} {dwell 30e-9} {supply_offset 0}} {
    if {$levels eq "vpre"} {
        set stop [expr {$start + $dwell}]
        set drive "rtune vpre vtune 1.4k"
    } else {
        lassign [vco::levels $levels $start $dwell] points stop
        set drive "vtune_source vtune_drive 0 pwl([join $points])\nrtune vtune_drive vtune 1.4k"
    }
    set handle [open $path w]
    puts $handle "loaded vco, band $band"
    puts $handle ".include [setting SIGNOFF_HEADER]"
    puts $handle ".include [setting SIGNOFF_NETLIST]"
    # the trapezoidal rule keeps an oscillator's frequency where gear needs half
    # the step: at 20 ps it matched gear at 10 ps within 70 ppm in half the time
    puts $handle ".option seed=[seed] method=trap"
    puts $handle [circuit $band vtune {} $supply_offset]
    puts $handle $drive
    puts $handle ""
    puts $handle ".save v(tank_p) v(tank_n) v(vtune)"
    puts $handle ".control"
    puts $handle "tran 20p [format %.4g $stop] 0 20p"
    puts $handle "let vd = v(tank_p) - v(tank_n)"
    puts $handle "wrdata tank.txt vd v(vtune)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return $stop
}

# runs each deck in its own folder, two at a time; fails on any failed run
proc vco::run_decks {decks {workers 2}} {
    set running {}
    set failures {}
    set queue $decks
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $workers} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set here [pwd]
            cd [file dirname $deck]
            set pipe [open "|ngspice -b [file tail $deck] >& [file rootname [file tail $deck]].log" w]
            cd $here
            lappend running [list $pipe $deck]
        }
        lassign [lindex $running 0] pipe deck
        set running [lrange $running 1 end]
        if {[catch {close $pipe} message]} {
            lappend failures "$deck: $message"
        }
    }
    if {[llength $failures]} {
        error "vco: ngspice failed: [join $failures {; }]"
    }
}

# mean frequency from the first to the last interpolated rising zero crossing
proc vco::frequency {times values} {
    set rises [wave::crossings $times $values 0.0 rise]
    if {[llength $rises] < 3} {
        error "vco: fewer than three cycles in the window"
    }
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# peak of |v| in every half cycle between zero crossings, as {time peak} pairs
proc vco::envelope {times values} {
    set peaks {}
    set peak 0.0
    set peak_time {}
    set sign 0
    foreach time $times value $values {
        set now [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
        if {$now != 0 && $now != $sign} {
            if {$sign != 0 && $peak_time ne ""} {
                lappend peaks [list $peak_time $peak]
            }
            set sign $now
            set peak 0.0
            set peak_time {}
        }
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
            set peak_time $time
        }
    }
    return $peaks
}

# differential peak amplitude: mean of the half-cycle peaks
proc vco::amplitude {times values} {
    set peaks [envelope $times $values]
    if {[llength $peaks] < 4} {
        error "vco: fewer than two cycles in the window"
    }
    set sum 0.0
    foreach pair [lrange $peaks 1 end] {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    return [expr {$sum / ([llength $peaks] - 1)}]
}

# samples of a table whose time lies in [from, to]
proc vco::window {rows column from to} {
    set times {}
    set values {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {
            set value [lindex $row $column]
            if {$value != $value || abs($value) > 1e30} {
                error "vco: value '$value' at $time s"
            }
            lappend times $time
            lappend values $value
        }
    }
    return [list $times $values]
}

# frequency, amplitude and mean vtune over the last third of every dwell
proc vco::settle {rows start dwell count} {
    set results {}
    for {set i 0} {$i < $count} {incr i} {
        set to [expr {$start + ($i + 1) * $dwell - 1e-9}]
        set from [expr {$to - $dwell / 3.0}]
        lassign [window $rows 1 $from $to] times values
        lassign [window $rows 2 $from $to] - tunes
        if {![llength $times]} {
            error "vco: no samples from $from to $to"
        }
        lappend results [dict create frequency [frequency $times $values] \
            amplitude [amplitude $times $values] vtune [wave::mean $tunes]]
    }
    return $results
}

# one run for every band, each stepping through the vtune levels
proc vco::sweep {bands levels {start 80e-9} {dwell 30e-9} {label vco}} {
    set decks {}
    foreach band $bands {
        set folder [file join [setting SIGNOFF_DIR] ${label}_band$band]
        file mkdir $folder
        file delete [file join $folder tank.txt]
        set deck [file join $folder run.sp]
        set stop [deck $deck $band $levels $start $dwell]
        lappend decks $deck
    }
    run_decks $decks
    set results {}
    foreach band $bands deck $decks {
        set rows [wave::read_table [file join [file dirname $deck] tank.txt] {vd vtune}]
        if {[lindex $rows end 0] < $stop * 0.999} {
            error "vco: band $band stopped at [lindex $rows end 0] s"
        }
        dict set results $band [settle $rows $start $dwell [llength $levels]]
    }
    return $results
}

# frequency and amplitude of one band at one vtune
proc vco::oscillate {band vtune {label vco}} {
    set results [sweep [list $band] [list $vtune] 80e-9 30e-9 $label]
    return [lindex [dict get $results $band] 0]
}

# the band whose frequency at vpre lies nearest the target; a tie goes to the
# lower code
proc vco::pick_band {frequencies {target {}}} {
    variable target_hz
    if {$target eq ""} {
        set target $target_hz
    }
    if {![dict size $frequencies]} {
        error "vco: no band to pick from"
    }
    set best {}
    foreach band [lsort -integer [dict keys $frequencies]] {
        set distance [expr {abs([dict get $frequencies $band] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    return $best
}

# the band picked, and the frequency, amplitude and vtune of every band with
# vtune at the bias's own vpre, in the same netlist and corner
proc vco::search {{label pick}} {
    set results [sweep {0 1 2 3} vpre 80e-9 30e-9 $label]
    set points {}
    set frequencies {}
    dict for {band levels} $results {
        dict set points $band [lindex $levels 0]
        dict set frequencies $band [dict get [lindex $levels 0] frequency]
    }
    return [list [pick_band $frequencies] $points]
}
