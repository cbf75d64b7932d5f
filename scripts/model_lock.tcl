source [file join [file dirname [file normalize [info script]]] lock.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model model_run]
    variable tune_step 0.1
    variable offset_guard 10e-12
    # records outside CI: phases at release, vpre's offset at its limit, and
    # the spreads of Kvco, pump current and the passives
    variable phase_steps 20
    variable vpre_offsets {-0.05 0.0 0.05}
    variable spreads {kvco {0.85 1.15} icp {0.9 1.1} resistors {0.9 1.1} capacitors {0.9 1.1}}
    variable sweep_stop 225e-9
    # the transistors and the model both run to this time for the agreement; the
    # lock bench's own run keeps the lock rows' window to 2.0 us
    variable stop 1.7e-6
}

proc model::header {handle title} {
    puts $handle $title
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
    puts $handle ".option seed=[vco::seed]"
    puts $handle "vsupply vdd 0 {vdd}"
}

# pump current into vcp against vcp from 0 V to vdd, idle and with up or dn
# held on, as dc sweeps
proc model::pump_deck {path vdd} {
    set handle [open $path w]
    header $handle "pump currents from 0 V to vdd"
    puts $handle {
.param up_on = 0
.param dn_on = 0
ven en_source 0 {vdd}
ren en_source en 1k
vstart start_source 0 {vdd}
rstart start_source start 1k
vup up 0 {up_on * vdd}
vupb upb 0 {(1 - up_on) * vdd}
vdn dn 0 {dn_on * vdd}
vdnb dnb 0 {(1 - dn_on) * vdd}

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
vforce vcp 0 0
}
    puts $handle [loop::mirror_loads {ivco idiv iconv}]
    set sweep [format "dc vforce 0 %.4f 0.025" $vdd]
    puts $handle [string map [list @SWEEP@ $sweep] {
.control
@SWEEP@
wrdata pump_idle.txt i(vforce)
alterparam up_on = 1
reset
@SWEEP@
wrdata pump_up.txt i(vforce)
alterparam up_on = 0
alterparam dn_on = 1
reset
@SWEEP@
wrdata pump_down.txt i(vforce)
.endc
.end}]
    close $handle
}

# currents at each vcp: up and down are the changes from idle, both positive
proc model::pump_table {folder} {
    set tables {}
    foreach name {idle up down} {
        set rows [wave::read_table [file join $folder pump_$name.txt] {current}]
        if {[llength $rows] < 2} {
            error "model: pump_$name.txt has fewer than two points"
        }
        lappend tables $rows
    }
    lassign $tables idle up down
    if {[llength $up] != [llength $idle] || [llength $down] != [llength $idle]} {
        error "model: the pump sweeps differ in length"
    }
    set table {}
    foreach i $idle u $up d $down {
        lassign $i volts idle_amps
        lappend table [list $volts [expr {[lindex $u 1] - $idle_amps}] [expr {$idle_amps - [lindex $d 1]}]]
    }
    return $table
}

# up and dn widths when ref and fb rise together, after start
proc model::pfd_deck {path} {
    set handle [open $path w]
    header $handle "pfd reset pulse"
    puts $handle {
vss vss 0 0
vstart start_source 0 pwl(0 0 5n 0 5.2n {vdd})
rstart start_source start 1k
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 17.3n 34.934n)
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} 10n 200p 200p 17.3n 34.934n)
rfb fb_source fb 50
xpfd vdd vss ref fb start up upb dn dnb pfd
xload_up up vss cparasitic c=10f
xload_upb upb vss cparasitic c=10f
xload_dn dn vss cparasitic c=10f
xload_dnb dnb vss cparasitic c=10f
.tran 5p 30n
.control
run
let half = v(vdd)[0] / 2
meas tran up_width trig v(up) val=$&half td=8n rise=1 targ v(up) val=$&half td=8n fall=1
meas tran dn_width trig v(dn) val=$&half td=8n rise=1 targ v(dn) val=$&half td=8n fall=1
let reset_pulse = (up_width + dn_width) / 2
echo "reset_pulse = $&reset_pulse"
.endc
.end}
    close $handle
}

# vtune levels of the tuning curve, on a 0.1 V grid inside 0.1 V of the rails
proc model::tune_levels {vdd} {
    variable tune_step
    set levels {}
    for {set level 0.2} {$level <= $vdd - 0.2 + 1e-9} {set level [expr {$level + $tune_step}]} {
        lappend levels [format %.3f $level]
    }
    return $levels
}

# last element of a sorted list below a value, and its index
proc model::before {values time} {
    set found -1
    foreach value $values {
        if {$value >= $time} break
        incr found
    }
    if {$found < 0} {
        error "model: no crossing before $time s"
    }
    return [list [lindex $values $found] $found]
}

# what a transistor run says of the start: start's delay after the reference
# edge that raised it, the vco's phase at start's crossing, the vco edge that
# first raised clk, the prescaler and fb delays, and the filter voltages over
# the reference period before that edge, where the precharge holds them under
# the vco's ripple
proc model::start_figures {loop_rows edge_rows vdd} {
    set level [expr {$vdd / 2.0}]
    lassign [lock::release_phase $loop_rows $edge_rows $level] phase start cycle vco_index vco
    set edge_times [wave::column $edge_rows 0]
    set fb [wave::crossings $edge_times [wave::column $edge_rows 1] $level rise]
    set ref [wave::crossings $edge_times [wave::column $edge_rows 2] $level rise]
    set clk [wave::crossings $edge_times [wave::column $edge_rows 4] $level rise]
    lassign [before $ref $start] ref_start ref_index
    if {$ref_index < 1 || $ref_index + 1 >= [llength $ref]} {
        error "model: no reference period either side of start"
    }
    set period_ref [expr {$ref_start - [lindex $ref [expr {$ref_index - 1}]]}]

    set clk_after {}
    foreach edge $clk {
        if {$edge > $start} {
            lappend clk_after $edge
        }
    }
    if {[llength $clk_after] < 8} {
        error "model: [llength $clk_after] clk edges after start"
    }
    set first_clk [lindex $clk_after 0]
    lassign [before $vco $first_clk] vco_first first_index
    set first_fb {}
    foreach edge $fb {
        if {$edge > $start} {
            set first_fb $edge
            break
        }
    }
    if {$first_fb eq ""} {
        error "model: no fb edge after start"
    }
    set times [wave::column $loop_rows 0]
    set from [expr {$ref_start - $period_ref}]
    return [dict create ref_start $ref_start ref_index $ref_index \
        start_delay [expr {$start - $ref_start}] start_phase $phase \
        first_toggle [expr {$first_index - $vco_index}] \
        prescaler_delay [expr {$first_clk - $vco_first}] \
        fb_delay [expr {$first_fb - [lindex $clk_after 7]}] \
        first_fb_offset [expr {$first_fb - [lindex $ref [expr {$ref_index + 1}]]}] \
        vcp_start [lock::mean $times [wave::column $loop_rows 2] $from $ref_start] \
        vtune_start [lock::mean $times [wave::column $loop_rows 3] $from $ref_start]]
}

proc model::write_parameters {path values pump tune} {
    set handle [open $path w]
    dict for {name value} $values {
        puts $handle "$name $value"
    }
    foreach row $pump {
        puts $handle "pump [join $row { }]"
    }
    foreach row $tune {
        puts $handle "tune [join $row { }]"
    }
    close $handle
}

# the model from enable with ref's edges where the transistor run had them;
# returns the rising vco edges and the first fb edge's offset
proc model::simulate {folder parameters ref_first stop} {
    variable binary
    if {![file executable $binary]} {
        error "model: no model binary $binary (make model)"
    }
    set vco [file join $folder model_vco.txt]
    set logic [file join $folder model_edges.txt]
    file delete $vco $logic
    if {[catch {exec $binary +parameters=$parameters +vco_edges=$vco +logic_edges=$logic \
            +ref_first=$ref_first +en_time=[expr {$ref_first + 0.2e-9}] +stop=$stop \
            >& [file join $folder model.log]} message]} {
        error "model: the model run failed: $message"
    }
    set edges [read_times $vco]
    set handle [open $logic r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set refs {}
    set fbs {}
    set start {}
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model: $logic: unreadable line '$line'"
        }
        lassign $line kind time
        switch -- $kind {
            ref { lappend refs $time }
            fb { lappend fbs $time }
            start { set start $time }
            default { error "model: $logic: unknown edge '$kind'" }
        }
    }
    if {$start eq "" || ![llength $fbs]} {
        error "model: the model never started"
    }
    set index [lsearch -exact $refs $start]
    if {$index < 0 || $index + 1 >= [llength $refs]} {
        error "model: no reference edge after start"
    }
    return [list $edges [expr {[lindex $fbs 0] - [lindex $refs [expr {$index + 1}]]}]]
}

# one time a line, rising
proc model::read_times {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set times {}
    foreach line $lines {
        if {![string is double -strict $line] || [string match -nocase *n* $line]} {
            error "model: $path: not a time '$line'"
        }
        if {[llength $times] && $line <= [lindex $times end]} {
            error "model: $path: $line does not rise"
        }
        lappend times $line
    }
    return $times
}

# phase at release later by a fraction of a cycle: the vco edge that raises
# clk first is then counted one later for each wrap below zero
proc model::shift_phase {phase toggle cycles} {
    set phase [expr {$phase - $cycles}]
    while {$phase < 0} {
        set phase [expr {$phase + 1.0}]
        incr toggle
    }
    while {$phase >= 1.0} {
        set phase [expr {$phase - 1.0}]
        incr toggle -1
    }
    if {$toggle < 1} {
        error "model: no vco edge left before the first clk edge"
    }
    return [list $phase $toggle]
}

# decks of the blocks that the model's parameters come from, in the picked
# band; returns the decks and the tuning levels
proc model::block_decks {here band vpre vdd} {
    set decks {}
    foreach name {pump filter pfd tune} {
        set folder [file join $here model_$name]
        file mkdir $folder
        file delete -force {*}[glob -nocomplain -directory $folder *]
        lappend decks [file join $folder run.sp]
    }
    lassign $decks pump filter pfd tune
    pump_deck $pump $vdd
    loop::element_deck $filter $band $vpre
    pfd_deck $pfd
    set levels [tune_levels $vdd]
    vco::deck $tune $band $levels
    return [list $decks $levels]
}

# parameters from the block runs and the transistors' start, written to a file
proc model::parameters {here levels start} {
    set values [loop::elements [file join $here model_filter run.log]]
    dict set values reset_pulse [dict get [loop::figures [file join $here model_pfd run.log] reset_pulse] reset_pulse]
    foreach name {prescaler_delay fb_delay first_toggle vcp_start vtune_start start_delay start_phase} {
        dict set values $name [dict get $start $name]
    }
    set rows [wave::read_table [file join $here model_tune tank.txt] {vd vtune}]
    set stop [expr {80e-9 + 30e-9 * [llength $levels]}]
    if {[lindex $rows end 0] < $stop * 0.999} {
        error "model: the tuning run stopped at [lindex $rows end 0] s"
    }
    set tune {}
    foreach point [vco::settle $rows 80e-9 30e-9 [llength $levels]] {
        lappend tune [list [dict get $point vtune] [dict get $point frequency]]
    }
    return [dict create values $values pump [pump_table [file join $here model_pump]] tune $tune]
}

proc model::write {path model} {
    write_parameters $path [dict get $model values] [dict get $model pump] [dict get $model tune]
    return $path
}

# the model with ref's edges on the transistors' own: its lock time from en,
# its first fb edge's offset and its mean frequency over the lock window
proc model::settle {here path start {stop {}}} {
    if {$stop eq ""} {
        set stop $lock::stop
    }
    set period [expr {1.0 / $lock::ref_hz}]
    set ref_first [expr {[dict get $start ref_start] - [dict get $start ref_index] * $period}]
    lassign [simulate $here $path $ref_first $stop] edges offset
    lassign $lock::window from to
    set window {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend window $edge
        }
    }
    if {[llength $window] < 3} {
        error "model: no vco edges in the lock window"
    }
    set frequency [expr {([llength $window] - 1) / ([lindex $window end] - [lindex $window 0])}]
    return [dict create lock_time [lock::settle_time $edges $stop $lock::target_hz $period \
        $lock::tolerance_ppm] offset $offset cycle [expr {[lindex $edges 1] - [lindex $edges 0]}] \
        error_ppm [lock::error_ppm $frequency $lock::target_hz]]
}

proc model::run {} {
    variable offset_guard
    variable stop
    set vdd [vco::setting SIGNOFF_VDD]
    set here [vco::setting SIGNOFF_DIR]

    # band search, the release placed as the lock bench places it, then the
    # transistor run beside the blocks
    set prepared [lock::place_release [lock::prepare [file join $here loop]] $stop]
    set band [dict get $prepared band]
    puts "band_pick = $band"
    lassign [block_decks $here $band [dict get $prepared vpre] $vdd] decks levels
    vco::run_decks [linsert $decks 0 [dict get $prepared deck]]

    set folder [dict get $prepared folder]
    set loop_rows [wave::read_table [file join $folder loop.txt] {lo vcp vtune idd}]
    set edge_rows [wave::read_table [file join $folder edges.txt] {fb ref start clk}]
    if {[lindex $loop_rows end 0] < $stop * 0.999} {
        error "model: the transistor run stopped at [lindex $loop_rows end 0] s"
    }
    set period [expr {1.0 / $lock::ref_hz}]
    set transistor_time [lock::lock_time [wave::column $loop_rows 0] [wave::column $loop_rows 1] \
        $lock::target_hz $period $lock::tolerance_ppm]
    set start [start_figures $loop_rows $edge_rows $vdd]
    set achieved [lindex [lock::release_phase $loop_rows $edge_rows [expr {$vdd / 2.0}]] 0]
    set model [parameters $here $levels $start]
    set path [file join $here model_parameters.txt]

    # the model's phase at release moved so that its first fb edge has the
    # transistors' offset
    set result [settle $here [write $path $model] $start $stop]
    set target [dict get $start first_fb_offset]
    lassign [shift_phase [dict get $model values start_phase] [dict get $model values first_toggle] \
        [expr {($target - [dict get $result offset]) / [dict get $result cycle]}]] phase toggle
    dict set model values start_phase $phase
    dict set model values first_toggle $toggle
    set result [settle $here [write $path $model] $start $stop]
    if {abs([dict get $result offset] - $target) > $offset_guard} {
        error [format "model: the first fb edge is %.1f ps from the transistors' own" \
            [expr {([dict get $result offset] - $target) * 1e12}]]
    }
    set model_time [dict get $result lock_time]

    set values [dict get $model values]
    foreach name {c1 r2 c2 r3 c3 reset_pulse start_delay prescaler_delay fb_delay} {
        puts [format "%s = %.5g" $name [dict get $values $name]]
    }
    puts "first_toggle = [dict get $values first_toggle]"
    puts [format "start_phase = %.4f" $achieved]
    puts [format "model_start_phase = %.4f" [dict get $values start_phase]]
    puts [format "first_fb_offset_ns = %.4f" [expr {$target * 1e9}]]
    puts [format "model_first_fb_offset_ns = %.4f" [expr {[dict get $result offset] * 1e9}]]
    puts [format "lock_time_us = %.4f" [expr {$transistor_time * 1e6}]]
    puts [format "model_lock_time_us = %.4f" [expr {$model_time * 1e6}]]
    puts [format "lock_error_pct = %.2f" [expr {abs($model_time - $transistor_time) / $transistor_time * 100.0}]]
}

# A copy of the model's values with the tuning curve's slope about vpre, the
# pump currents and the passives scaled.
proc model::spread {model vpre kvco icp resistors capacitors} {
    set tune {}
    set centre {}
    foreach row [dict get $model tune] {
        lassign $row volts hertz
        if {$centre eq "" || abs($volts - $vpre) < abs([lindex $centre 0] - $vpre)} {
            set centre $row
        }
    }
    lassign $centre volts_centre hertz_centre
    foreach row [dict get $model tune] {
        lassign $row volts hertz
        lappend tune [list $volts [expr {$hertz_centre + $kvco * ($hertz - $hertz_centre)}]]
    }
    set pump {}
    foreach row [dict get $model pump] {
        lassign $row volts up down
        lappend pump [list $volts [expr {$icp * $up}] [expr {$icp * $down}]]
    }
    set values [dict get $model values]
    foreach name {r2 r3} {
        dict set values $name [expr {$resistors * [dict get $values $name]}]
    }
    foreach name {c1 c2 c3} {
        dict set values $name [expr {$capacitors * [dict get $values $name]}]
    }
    return [dict create values $values pump $pump tune $tune]
}

# Records outside CI: the model's lock over the vco's phase at release, with
# vpre off by its limit either way, and over the spreads of Kvco, pump
# current and the passives at the worst phase. The transistor run goes from
# en to just past the first fb edge, for the start's figures.
proc model::sweep {} {
    variable phase_steps
    variable vpre_offsets
    variable spreads
    set vdd [vco::setting SIGNOFF_VDD]
    set here [vco::setting SIGNOFF_DIR]
    set prepared [lock::prepare [file join $here loop]]
    set band [dict get $prepared band]
    set folder [dict get $prepared folder]
    file delete [file join $folder loop.txt] [file join $folder edges.txt]
    lock::deck [file join $folder run.sp] $band [vco::seed] run $model::sweep_stop
    lassign [block_decks $here $band [dict get $prepared vpre] $vdd] decks levels
    vco::run_decks [linsert $decks 0 [file join $folder run.sp]]
    set start [start_figures [wave::read_table [file join $folder loop.txt] {lo vcp vtune idd}] \
        [wave::read_table [file join $folder edges.txt] {fb ref start clk}] $vdd]
    set model [parameters $here $levels $start]
    set path [file join $here model_parameters.txt]
    puts "band_pick = $band"
    puts [format "start_delay_ns = %.4f" [expr {[dict get $start start_delay] * 1e9}]]
    puts [format "first_fb_offset_ns = %.4f" [expr {[dict get $start first_fb_offset] * 1e9}]]

    set worst {}
    foreach offset $vpre_offsets {
        for {set step 0} {$step < $phase_steps} {incr step} {
            set phase [expr {($step + 0.5) / $phase_steps}]
            set trial $model
            dict set trial values start_phase $phase
            foreach name {vcp_start vtune_start} {
                dict set trial values $name [expr {[dict get $model values $name] + $offset}]
            }
            set result [settle $here [write $path $trial] $start]
            puts [format "phase %.3f vpre_offset %+.3f lock_time_us %.4f error_ppm %.1f first_fb_offset_ns %.4f" \
                $phase $offset [expr {[dict get $result lock_time] * 1e6}] [dict get $result error_ppm] \
                [expr {[dict get $result offset] * 1e9}]]
            if {$worst eq "" || [dict get $result lock_time] > [lindex $worst 2]} {
                set worst [list $phase $offset [dict get $result lock_time]]
            }
        }
    }
    lassign $worst phase offset time
    puts [format "worst_phase = %.3f" $phase]
    puts [format "worst_vpre_offset = %+.3f" $offset]
    puts [format "worst_lock_time_us = %.4f" [expr {$time * 1e6}]]

    set worst_spread 0.0
    foreach kvco [dict get $spreads kvco] {
        foreach icp [dict get $spreads icp] {
            foreach resistors [dict get $spreads resistors] {
                foreach capacitors [dict get $spreads capacitors] {
                    set trial [spread $model [dict get $prepared vpre] $kvco $icp $resistors $capacitors]
                    dict set trial values start_phase $phase
                    foreach name {vcp_start vtune_start} {
                        dict set trial values $name [expr {[dict get $model values $name] + $offset}]
                    }
                    set result [settle $here [write $path $trial] $start]
                    puts [format "spread kvco %.2f icp %.2f resistors %.2f capacitors %.2f lock_time_us %.4f error_ppm %.1f" \
                        $kvco $icp $resistors $capacitors [expr {[dict get $result lock_time] * 1e6}] \
                        [dict get $result error_ppm]]
                    set worst_spread [expr {max($worst_spread, [dict get $result lock_time])}]
                }
            }
        }
    }
    puts [format "worst_spread_lock_time_us = %.4f" [expr {$worst_spread * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [expr {[llength $argv] ? [lindex $argv 0] : "run"}]
    if {$mode ni {run sweep}} {
        puts stderr "model: unknown mode '$mode'"
        exit 1
    }
    if {[catch {model::$mode} message]} {
        puts stderr $message
        exit 1
    }
}
