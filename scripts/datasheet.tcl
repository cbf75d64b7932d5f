package require csv
package require json
source [file join [file dirname [file normalize [info script]]] crossings.tcl]
source [file join [file dirname [file normalize [info script]]] phase_noise.tcl]

namespace eval datasheet {
    namespace export load_configs read_values summary read_status read_pending source_of \
        printed band_picks standby leeson_curve locked_noise locked_curve collect document
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable table_header {Row Limit Worst Unit Where Least Greatest Status}
    variable decades {4 5 6 7}
    variable locked_terms {vco r2 r3 pump reference divider}

    # parameter names for the table; a row not listed here takes the first
    # clause of its about text
    variable titles {
        lock_typical "Output frequency error, 1.5 to 2.0 us after enable"
        lock "Output frequency error, 1.5 to 2.0 us after enable"
        supply_current "Supply current while locked"
        reference_spur "Reference spur at 916.0 +/- 28.625 MHz"
        tuning_range "Margin of the tuning range over 890 to 945 MHz"
        tuning_monotonic "Least tuning slope, vtune 0.3 to 0.85 V"
        phase_noise "VCO phase noise at 1 MHz offset, Leeson estimate"
        phase_noise_stretch "VCO phase noise at 1 MHz offset, Leeson estimate"
        vco_startup "VCO start-up from enable"
        cp_mismatch "Pump up and down current mismatch, untrimmed"
        buffer_stability "Phase margin of the pump's buffer"
        bias_startup "Bias start-up from enable"
        phase_margin "Loop phase margin"
        model_agreement "Lock time of the loop model against the transistors"
        logic_bench "Failures in the counter's logic bench"
        logic_reset "Counter outputs unknown after reset"
        flow_routed "Violations after detailed route"
        flow_setup "Worst setup slack of the routed counter"
        flow_hold "Worst hold slack of the routed counter"
        bias_stability "Phase margin of the bandgap's amplifier loop"
        prescaler_release "Prescaler half-period error after release"
        precharge_start "Filter offset from vdd - 0.6 V at start, cold filter"
        pfd_reset_min "PFD reset pulse width"
        pfd_reset_max "PFD reset pulse width"
        start_timer "Delay from en to start"
        vtune_lock "Control voltage while locked"
        standby_reference "Standby current rise with the reference resting anywhere"
        replica_stability "Phase margin of the pump's replica loop"
        vpre_stability "Phase margin of the vpre driver"
        vpre_offset "vpre offset from vdd - 0.6 V with mismatch"
        icp_r2_spread "Spread of pump current times R2 with mismatch"
        prescaler_mismatch "Wrong prescaler half periods with mismatch"
        prescaler_hot_low_supply "Wrong prescaler half periods at 1.08 V and 85 C"
        prescaler_slow_hot "Wrong prescaler half periods at 85 C, 1.08 and 1.32 V"
        vco_startup_mismatch "VCO start-up with mismatch"
    }

    # benches that are not plain transistor simulations of the blocks, by
    # bench or by bench.figure
    variable sources {
        loop "model (linear loop equations)"
        model_lock "model against transistors (extracted core, other blocks schematic)"
        logic.failures "RTL (Verilator, around the loop model)"
        logic.unknown_outputs "synthesised netlist (Icarus)"
        logic.netlist_failures "synthesised netlist (Icarus)"
        flow "routed layout (OpenROAD)"
    }

    # a sentence under the electrical characteristics for a row whose figures
    # need one, printed where the row is in the run
    variable notes {
        reference_spur "The reference_spur figures are read low by the lock run's 35 ps step:\
            at tt the reference settings give -64.2 dBc (make lock-reference on the tree of commit\
            b52c4a8 on 2026-12-24, README, Lock run settings)."
    }

    variable ports {
        vdd supply "Positive supply, 1.08 to 1.32 V"
        vss supply "Ground"
        en input "High runs the synthesizer. Low powers it down, with the loop filter held near vpre.\
            Hold en low until vdd is within 1.08 to 1.32 V. Only en resets the start timer, and with\
            en tied to vdd the VCO can fail to start."
        ref input "28.625 MHz reference at CMOS levels"
        band1 input "Static band select, most significant bit"
        band0 input "Static band select. A high bit switches tank capacitance in, so code 0 is the highest band."
        lo_p output "Tank, 916.0 MHz when locked, to the transmitter"
        lo_n output "Tank, complement of lo_p"
    }
}

# configurations

# every configuration of a run, by name: its kind, corners, benches, drawn
# cells and rows, with the included files read first
proc datasheet::load_configs {run} {
    set paths [lsort [glob -nocomplain -directory [file join $run signoff] *.toml]]
    set configs {}
    foreach path $paths {
        if {[string match *.limits.toml $path]} continue
        set name [file rootname [file tail $path]]
        dict set configs $name [load_config [file join signoff [file tail $path]] $run]
    }
    if {![dict size $configs]} {
        error "datasheet: no configuration in [file join $run signoff]"
    }
    return $configs
}

proc datasheet::load_config {path root} {
    set config [dict create kind {} corners {} benches {} drawn {} cells {} rows {} files {}]
    return [load_file $config $path $root]
}

proc datasheet::load_file {config file root} {
    if {$file in [dict get $config files]} {
        error "datasheet: $file is included twice"
    }
    dict lappend config files $file
    set sections [crossings::read_toml [file join $root $file]]

    set top [lindex $sections 0]
    if {[dict exists $top keys include]} {
        foreach include [dict get $top keys include] {
            set config [load_file $config $include $root]
        }
    }
    if {[dict exists $top keys kind]} {
        dict set config kind [dict get $top keys kind]
    }

    foreach section [lrange $sections 1 end] {
        set keys [dict get $section keys]
        switch -- [dict get $section kind]/[dict get $section name] {
            table/library {
                if {[dict exists $keys cells]} {
                    dict set config cells [dict get $keys cells]
                }
                if {[dict exists $keys layout] && [dict exists $keys extracted]} {
                    dict set config drawn [dict get $config cells]
                }
            }
            array/cell {
                if {[dict exists $keys layout] && [dict exists $keys extracted]} {
                    dict lappend config drawn [field $keys name $file]
                }
            }
            array/corner {
                set name [field $keys name $file]
                set corner {}
                foreach key {process vdd temp} {
                    dict set corner $key [field $keys $key $file]
                }
                foreach key {res cap hbt} {
                    dict set corner $key [field $keys $key $file typical]
                }
                dict set config corners $name $corner
            }
            array/bench {
                set name [field $keys name $file]
                if {[dict exists $config benches $name]} {
                    error "datasheet: $file: bench $name is given twice"
                }
                dict set config benches $name [dict create \
                    deck [field $keys deck $file {}] command [field $keys command $file {}] \
                    cell [field $keys cell $file {}] no_corners [field $keys no_corners $file {}]]
            }
            array/spec {
                set name [field $keys name $file]
                if {[dict exists $config rows $name]} {
                    error "datasheet: $file: spec $name is given twice"
                }
                set figure [field $keys figure $file]
                if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench value]} {
                    error "datasheet: $file: spec $name has the figure '$figure', not BENCH.NAME"
                }
                set row [dict create name $name bench $bench figure $value about {} unit {} \
                    min {} max {} samples 0 statistic {} stretch 0 corners {}]
                foreach key {about unit min max samples statistic stretch corners} {
                    if {[dict exists $keys $key]} {
                        dict set row $key [dict get $keys $key]
                    }
                }
                dict set config rows $name $row
            }
        }
    }
    return $config
}

proc datasheet::field {keys key file args} {
    if {[dict exists $keys $key]} {
        return [dict get $keys $key]
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "datasheet: $file: an entry has no $key"
}

# the configuration of the whole IP, the one of kind models
proc datasheet::main_config {configs} {
    set names {}
    dict for {name config} $configs {
        if {[dict get $config kind] eq "models"} {
            lappend names $name
        }
    }
    if {[llength $names] != 1} {
        error "datasheet: [llength $names] configurations of kind models, not one"
    }
    return [lindex $names 0]
}

# figures of a run

# values.csv as row -> list of {corner sample setting value}; every row must be
# one of the configuration's and every corner one of its corners
proc datasheet::read_values {path config} {
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path:$number"
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: $where: [llength $fields] fields, not 5"
        }
        lassign $fields row place value unit netlist
        if {![dict exists $config rows $row]} {
            error "datasheet: $where: row $row is not in the configuration"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet: $where: value of $row is not a number: '$value'"
        }
        if {$unit ne [dict get $config rows $row unit]} {
            error "datasheet: $where: unit '$unit' of $row, not '[dict get $config rows $row unit]'"
        }
        if {![regexp {^([A-Za-z0-9_]+)(.*)$} $place -> corner rest]
                || ![dict exists $config corners $corner]} {
            error "datasheet: $where: '$place' names no corner of the configuration"
        }
        set sample {}
        regexp {^ sample ([0-9]+)$} $rest -> sample
        dict lappend values $row [list $corner $sample [string trim $rest " ,"] $value]
    }
    return $values
}

# least, typical and greatest of a row's values; typical is the tt value, or
# the mean of the tt samples, and empty where the row has no tt value
proc datasheet::summary {entries} {
    if {![llength $entries]} {
        error "datasheet: no values to sum up"
    }
    set numbers [lmap entry $entries {lindex $entry 3}]
    set sorted [lsort -real $numbers]
    set typical {}
    set tt [lmap entry $entries {expr {[lindex $entry 0] eq "tt" ? [lindex $entry 3] : [continue]}}]
    if {[llength $tt]} {
        set typical [expr {[tcl::mathop::+ 0.0 {*}$tt] / [llength $tt]}]
    }
    set corners {}
    foreach entry $entries {
        if {[lindex $entry 0] ni $corners} {
            lappend corners [lindex $entry 0]
        }
    }
    return [dict create least [lindex $sorted 0] typical $typical greatest [lindex $sorted end] \
        count [llength $numbers] tt_count [llength $tt] corners $corners]
}

# signoff's own status of every row from its table.md, found by the row's
# about text, as met, missed, measured or not measured, with stretch kept
proc datasheet::read_status {path config} {
    variable table_header
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[cells [lindex $lines 0]] ne $table_header} {
        error "datasheet: $path: unexpected header '[lindex $lines 0]'"
    }

    set names {}
    dict for {name row} [dict get $config rows] {
        set about [expr {[dict get $row about] eq "" ? $name : [dict get $row about]}]
        if {[dict exists $names $about]} {
            error "datasheet: rows [dict get $names $about] and $name have the same about text"
        }
        dict set names $about $name
    }

    set statuses {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [cells $line]
        if {[llength $fields] != [llength $table_header]} {
            error "datasheet: $path:$number: [llength $fields] cells, not [llength $table_header]"
        }
        set about [lindex $fields 0]
        if {![dict exists $names $about]} {
            error "datasheet: $path:$number: no row of the configuration is about '$about'"
        }
        set name [dict get $names $about]
        set text [lindex $fields end]
        if {![regexp {^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$} \
                $text -> status - stretch]} {
            error "datasheet: $path:$number: unknown status '$text' of row $name"
        }
        if {[dict exists $statuses $name]} {
            error "datasheet: $path:$number: row $name is given twice"
        }
        dict set statuses $name $status
    }
    foreach name [dict keys [dict get $config rows]] {
        if {![dict exists $statuses $name]} {
            error "datasheet: $path: no status of row $name"
        }
    }
    return $statuses
}

# cells of a markdown table line, with escaped bars kept
proc datasheet::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    set line [string map {\\| \x01} [string range $line 1 end-1]]
    return [lmap cell [split $line |] {string map {\x01 |} [string trim $cell]}]
}

# signoff/pending as a list of {key reason}
proc datasheet::read_pending {path} {
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set pending {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "datasheet: $path:$number: no reason for '[string trim $line]'"
        }
        lappend pending [list $key [string trim $reason]]
    }
    return $pending
}

proc datasheet::pending_reason {pending config_name row} {
    foreach entry $pending {
        lassign $entry key reason
        lassign [split $key :] name check item
        if {$check eq "spec" && [string match $name $config_name] && [string match $item $row]} {
            return $reason
        }
    }
    return {}
}

proc datasheet::read_report {path} {
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report]} {
        error "datasheet: $path: not JSON: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "datasheet: $path: no $key"
        }
    }
    return $report
}

# where a row's figures come from

proc datasheet::source_of {config row run} {
    variable sources
    if {[dict get $config kind] eq "analog"} {
        return "extracted layout"
    }
    set bench [dict get $row bench]
    foreach key [list $bench.[dict get $row figure] $bench] {
        if {[dict exists $sources $key]} {
            return [dict get $sources $key]
        }
    }
    if {![dict exists $config benches $bench]} {
        error "datasheet: row [dict get $row name]: no bench $bench in the configuration"
    }
    set entry [dict get $config benches $bench]
    set drawn [dict get $config drawn]
    if {[dict get $entry deck] ne ""} {
        set used [instantiated [file join $run [dict get $entry deck]] $run]
    } elseif {[llength [dict get $entry cell]]} {
        set used [dict get $entry cell]
    } else {
        error "datasheet: row [dict get $row name]: bench $bench has no deck, no cell and no source rule"
    }
    set cores [lmap cell $drawn {expr {$cell in $used ? $cell : [continue]}}]
    if {[llength $cores]} {
        return "extracted [join $cores {, }], other blocks schematic"
    }
    return "schematic"
}

# the netlists that a bench of the main configuration simulates, by source_of's rule, and the run
proc datasheet::bench_label {data bench run_label} {
    set main [dict get $data main]
    set config [dict get $data configs $main config]
    set row [dict create name $bench bench $bench figure {}]
    return "$bench bench, [source_of $config $row [dict get $data run]], $run_label"
}

# every subcircuit that a deck instantiates, through the files it includes
proc datasheet::instantiated {deck run {seen {}}} {
    if {![file exists $deck]} {
        error "datasheet: no such file $deck"
    }
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set used {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".include" || $first eq ".inc"} {
            set path [file join $run [string trim [lindex $fields 1] {"'}]]
            if {$path ni $seen} {
                lappend seen $path
                lappend used {*}[instantiated $path $run $seen]
            }
        } elseif {[string match x* $first]} {
            set names [lmap field [lrange $fields 1 end] {expr {[string match *=* $field] ? [continue] : $field}}]
            lappend used [lindex $names end]
        }
    }
    return [lsort -unique $used]
}

# bench logs

# "name = number" lines of a log as a dict, and its "note:" lines
proc datasheet::printed {path} {
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set values {}
    set notes {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^note: (.*)$} $line -> note]} {
            lappend notes $note
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "datasheet: $path: $name is not a number: '$value'"
            }
            dict set values $name $value
        }
    }
    return [list $values $notes]
}

proc datasheet::figure {values name path} {
    if {![dict exists $values $name]} {
        error "datasheet: $path: no $name"
    }
    return [dict get $values $name]
}

# the band that the lock bench picked at each corner, with vpre, and the
# frequency of every band at vpre from the tune bench
proc datasheet::band_picks {spec corners} {
    set picks {}
    foreach corner $corners {
        set path [file join $spec lock $corner command.log]
        lassign [printed $path] values
        set band [figure $values band_pick $path]
        if {![string is integer -strict $band] || $band < 0 || $band > 3} {
            error "datasheet: $path: band_pick '$band' is not a band code"
        }
        set pick [dict create band $band vpre [figure $values vpre_v $path] frequencies {}]

        set path [file join $spec tune $corner command.log]
        lassign [printed $path] values
        foreach code {0 1 2 3} {
            dict lappend pick frequencies [figure $values f_vpre_band${code}_mhz $path]
        }
        dict set pick tune_band [figure $values band_pick $path]
        dict set picks $corner $pick
    }
    return $picks
}

# standby current with en low and ref low at each corner, as the standby
# bench measures it
proc datasheet::standby {spec corners} {
    set currents {}
    foreach corner $corners {
        set path [file join $spec standby $corner run.log]
        if {![file exists $path]} {
            error "datasheet: no such file $path"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set matches [regexp -all -inline -line {^standby_ua\s*=\s*(\S+)} $text]
        if {[llength $matches] != 2} {
            error "datasheet: $path: [expr {[llength $matches] / 2}] lines of standby_ua, not one"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "datasheet: $path: standby_ua is not a number: '$value'"
        }
        dict set currents $corner $value
    }
    return $currents
}

# supply ripple section from the tune bench's pushing at each corner
proc datasheet::supply_ripple {spec corners run_label} {
    set lines [list {Corner {Lock point vtune (V)} {Pushing (MHz/V)} {Ripple for -50 dBc (mV)}}]
    set worst {}
    foreach corner $corners {
        set path [file join $spec tune $corner command.log]
        lassign [printed $path] values
        set steps [lmap name [dict keys $values] {
            expr {[regexp {^f_vdd_plus_([0-9]+)mv_mhz$} $name -> step] ? $step : [continue]}
        }]
        if {[llength $steps] != 1} {
            error "datasheet: $path: [llength $steps] supply steps of the pushing runs, not one"
        }
        set ripple [figure $values ripple_50dbc_mv $path]
        set pushing [figure $values pushing_mhz_per_v $path]
        if {$ripple <= 0} {
            error "datasheet: $path: ripple_50dbc_mv is not positive: $ripple"
        }
        lappend lines [list $corner [format %.3f [figure $values lock_vtune_v $path]] \
            [format %.1f $pushing] [format %.3f $ripple]]
        if {$worst eq "" || $ripple < [lindex $worst 1]} {
            set worst [list $corner $ripple $pushing [lindex $steps 0]]
        }
    }
    if {$worst eq ""} {
        error "datasheet: no corner for the supply ripple"
    }
    lassign $worst corner ripple pushing step
    set text [heading "Supply ripple" -]
    lappend text [paragraph "The VCO's varactor gates are the tank nodes, which the coil's centre tap\
        holds at vdd, while their wells sit at vtune, so the supply pushes the frequency by about\
        minus the tuning slope. The tune bench holds vtune at the lock point of the picked band, where its\
        tuning curve reaches 916.0 MHz, through the loop filter's 1.4 kohm and runs the loaded VCO\
        with the whole supply $step mV above and below vdd. A sinusoidal ripple of amplitude A at\
        28.625 MHz on vdd at the IP's pins modulates the carrier's frequency by the pushing times A,\
        and the narrow-band FM sideband lies at 20 log10(pushing A / (2 x 28.625 MHz)) dBc, on the\
        reference spur's frequencies. The loop's gain at 28.625 MHz is taken as negligible, since\
        its crossover lies more than a decade below. The reference spur from supply ripple then\
        stays under -50 dBc for a ripple amplitude below [format %.2f $ripple] mV, set at $corner,\
        the worst corner, where the pushing is [format %.1f $pushing] MHz/V. The ripple that\
        reaches vtune through the pump and the filter, and the amplitude modulation, are left\
        out. No row of the specification judges this figure."] ""
    lappend text [crossings::rst_table "Supply pushing at the lock point, $run_label" "18 18 18 22" $lines] ""
    return $text
}

# the Leeson curve from what the phase_noise bench printed, which must give
# its own printed Leeson figure at 1 MHz, and that figure power summed with
# the tail term its printed total
proc datasheet::leeson_curve {values celsius path} {
    variable decades
    foreach name {f0_mhz amplitude_v rp_ohm q_loaded noise_factor pn_leeson_1mhz_dbc pn_tail_1mhz_dbc pn_1mhz_dbc} {
        set $name [figure $values $name $path]
    }
    set kelvin [expr {$celsius + 273.15}]
    set carrier [expr {$f0_mhz * 1e6}]
    set power [expr {$amplitude_v * $amplitude_v / (2.0 * $rp_ohm)}]
    set check [phase_noise::leeson $noise_factor $kelvin $power $carrier $q_loaded 1e6]
    if {abs($check - $pn_leeson_1mhz_dbc) > 0.05} {
        error "datasheet: $path: the printed figures give [format %.2f $check] dBc/Hz at 1 MHz,\
            not the printed $pn_leeson_1mhz_dbc"
    }
    set total [phase_noise::power_sum [list $pn_leeson_1mhz_dbc $pn_tail_1mhz_dbc]]
    if {abs($total - $pn_1mhz_dbc) > 0.05} {
        error "datasheet: $path: the printed terms sum to [format %.2f $total] dBc/Hz at 1 MHz,\
            not the printed $pn_1mhz_dbc"
    }
    set points {}
    foreach decade $decades {
        for {set step 0} {$step < 10} {incr step} {
            set offset [expr {pow(10.0, $decade + $step / 10.0)}]
            lappend points [list $offset [phase_noise::leeson $noise_factor $kelvin $power $carrier $q_loaded $offset]]
        }
    }
    set offset [expr {pow(10.0, [lindex $decades end] + 1)}]
    lappend points [list $offset [phase_noise::leeson $noise_factor $kelvin $power $carrier $q_loaded $offset]]
    return $points
}

# the locked carrier's figures at 1 MHz from the loop bench at each corner
proc datasheet::locked_noise {spec corners} {
    variable locked_terms
    set figures {}
    foreach corner $corners {
        set path [file join $spec loop $corner command.log]
        lassign [printed $path] values notes
        if {$corner eq "tt"} {
            set tt_notes $notes
        }
        set row [dict create vco_alone [figure $values pn_vco_1mhz_dbc $path]]
        foreach term $locked_terms {
            dict set row $term [figure $values pn_locked_${term}_1mhz_dbc $path]
        }
        dict set row locked [figure $values pn_locked_1mhz_dbc $path]
        dict set figures $corner $row
    }
    if {![info exists tt_notes]} {
        error "datasheet: no loop bench log at tt"
    }
    return [list $figures $tt_notes]
}

# the loop bench's locked_curve lines, which must give its own printed
# figures at 1 MHz
proc datasheet::locked_curve {path} {
    variable locked_terms
    set columns [list offset_hz vco_alone {*}$locked_terms locked]
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set header {}
    foreach line $lines {
        if {![regexp {^locked_curve:\s*(.*)$} [string trim $line] -> fields]} continue
        set fields [regexp -all -inline {\S+} $fields]
        if {$header eq ""} {
            set header $fields
            if {$header ne $columns} {
                error "datasheet: $path: locked_curve columns are '$header', not '$columns'"
            }
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "datasheet: $path: a locked_curve row of [llength $fields] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "datasheet: $path: locked_curve value '$field' is not a number"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "datasheet: $path: locked_curve offsets do not rise at [lindex $fields 0] Hz"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "datasheet: $path: fewer than two locked_curve rows"
    }

    lassign [printed $path] values
    set at [lsearch -exact -real -index 0 -inline $rows 1e6]
    if {$at eq ""} {
        error "datasheet: $path: no locked_curve row at 1 MHz"
    }
    foreach column [lrange $columns 1 end] level [lrange $at 1 end] {
        set name [expr {$column eq "vco_alone" ? "pn_vco_1mhz_dbc" :
            $column eq "locked" ? "pn_locked_1mhz_dbc" : "pn_locked_${column}_1mhz_dbc"}]
        set printed [figure $values $name $path]
        if {abs($level - $printed) > 0.01} {
            error "datasheet: $path: locked_curve gives $level dBc/Hz for $column at 1 MHz, not the printed $printed"
        }
    }
    return $rows
}

# the run

proc datasheet::identity {run} {
    if {![file isdirectory $run]} {
        error "datasheet: no such run $run"
    }
    if {[catch {exec git -C $run rev-parse --short HEAD} commit]} {
        error "datasheet: $run is not a git clone: $commit"
    }
    set top [file normalize [exec git -C $run rev-parse --show-toplevel]]
    if {$top ne [file normalize $run]} {
        error "datasheet: $run is inside the clone $top, not its top"
    }

    # the datasheet's own files may differ, since a clone can make its own
    # datasheet; they were not inputs of the run
    set changed {}
    foreach line [split [exec git -C $run status --porcelain --untracked-files=no] \n] {
        set path [string range $line 3 end]
        if {$line ne "" && ![string match doc/datasheet* $path]} {
            lappend changed $path
        }
    }
    if {[llength $changed]} {
        error "datasheet: $run has uncommitted changes ([join $changed {, }]), so its figures are not of $commit"
    }
    return $commit
}

# everything that the datasheet prints, read from a run
proc datasheet::collect {run commit} {
    set configs [load_configs $run]
    set main [main_config $configs]
    set data [dict create run $run commit $commit main $main configs {} pending \
        [read_pending [file join $run signoff pending]]]

    set stamps {}
    dict for {name config} $configs {
        set folder [file join $run build signoff $name]
        set report [read_report [file join $folder report.json]]
        lappend stamps [file mtime [file join $folder report.json]]
        set values [read_values [file join $folder spec values.csv] $config]
        set statuses [read_status [file join $folder spec table.md] $config]
        set rows {}
        dict for {row entry} [dict get $config rows] {
            set status [dict get $statuses $row]
            if {$status eq "not measured"} {
                if {[dict exists $values $row]} {
                    error "datasheet: row $row of $name is not measured but has values"
                }
                set figures {}
            } else {
                if {![dict exists $values $row]} {
                    error "datasheet: row $row of $name is $status but has no value"
                }
                set figures [summary [dict get $values $row]]
            }
            dict set rows $row [dict create status $status figures $figures \
                source [source_of $config $entry $run] \
                pending [pending_reason [dict get $data pending] $name $row]]
        }
        dict set data configs $name [dict create config $config report $report rows $rows values $values]
    }
    dict set data date [clock format [tcl::mathfunc::max {*}$stamps] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]

    set config [dict get $configs $main]
    set spec [file join $run build signoff $main spec]
    set corners [dict keys [dict get $config corners]]
    if {"tt" ni $corners} {
        error "datasheet: no tt corner in $main"
    }
    dict set data picks [band_picks $spec $corners]
    dict set data standby [standby $spec $corners]
    set path [file join $spec phase_noise tt command.log]
    lassign [printed $path] values notes
    dict set data phase_noise [dict create values $values notes $notes \
        curve [leeson_curve $values [dict get $config corners tt temp] $path]]
    lassign [locked_noise $spec $corners] figures notes
    dict set data locked_noise [dict create figures $figures notes $notes \
        curve [locked_curve [file join $spec loop tt command.log]]]
    dict set data ports [subckt_ports [file join $run cells hulver_pll.spice] hulver_pll]
    return $data
}

proc datasheet::subckt_ports {path name} {
    if {![file exists $path]} {
        error "datasheet: no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $name (.*)\$" $text -> ports]} {
        error "datasheet: $path: no .subckt $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# plots

# data files under folder and the PNGs in doc, drawn by gnuplot
proc datasheet::plots {data folder doc} {
    variable root
    set spec [file join [dict get $data run] build signoff [dict get $data main] spec]
    set corners [dict keys [dict get $data picks]]
    file delete -force $folder
    file mkdir $folder
    foreach name {tune lock phase_noise locked_noise} {
        file delete [file join $doc datasheet_$name.png]
    }
    set tclsh [info nameofexecutable]
    set plots [file join $root scripts plots.tcl]
    foreach corner $corners {
        exec $tclsh $plots tune [file join $spec tune $corner command.log] \
            [file join $folder tune_$corner.dat]
    }
    exec $tclsh $plots lock [file join $spec lock tt loop loop.txt] [file join $folder lock_tt.dat]

    set handle [open [file join $folder phase_noise_tt.dat] w]
    puts $handle "# offset_hz dbc_per_hz"
    foreach point [dict get $data phase_noise curve] {
        puts $handle [format "%.6g %.3f" {*}$point]
    }
    close $handle
    locked_noise_data $data [file join $folder locked_noise_tt.dat]

    set rows [dict get $data configs [dict get $data main] config rows]
    set limits {}
    foreach name [lsort [dict keys $rows]] {
        set row [dict get $rows $name]
        if {"[dict get $row bench].[dict get $row figure]" eq "phase_noise.pn_1mhz_dbc" && [dict get $row max] ne ""} {
            lappend limits [dict get $row max] [expr {[dict get $row stretch] ? "stretch" : "limit"}]
        }
    }
    set settings [list "data='$folder'" "doc='$doc'" "corners='[join $corners]'" \
        "pn_1mhz=[dict get $data phase_noise values pn_1mhz_dbc]" "pn_limits='[join $limits]'"]
    if {[catch {exec -ignorestderr gnuplot -e [join $settings {; }] [file join $root scripts datasheet.gp]} message]} {
        error "datasheet: gnuplot failed: $message"
    }
    foreach name {tune lock phase_noise locked_noise} {
        set png [file join $doc datasheet_$name.png]
        if {![file exists $png] || [file size $png] == 0} {
            error "datasheet: gnuplot wrote no $png"
        }
    }
}

proc datasheet::locked_noise_data {data path} {
    variable locked_terms
    set handle [open $path w]
    puts $handle "# offset_hz vco_alone [join $locked_terms] locked"
    foreach row [dict get $data locked_noise curve] {
        puts $handle [join $row]
    }
    close $handle
}

# the document

# the key of a dict's greatest value; a tie goes to the first
proc datasheet::highest {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "datasheet: no values to compare"
    }
    return $best
}

proc datasheet::number {value} {
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc datasheet::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        set text "none"
    }
    if {[dict get $row statistic] ne ""} {
        set text "[dict get $row statistic] $text"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc datasheet::title {row} {
    variable titles
    set name [dict get $row name]
    if {[dict exists $titles $name]} {
        return [dict get $titles $name]
    }
    set about [dict get $row about]
    if {$about eq ""} {
        return $name
    }
    regexp {^[^:;]*} $about about
    return [string toupper [string index $about 0]][string range $about 1 end]
}

# a lone % would read as a section marker in a table cell
proc datasheet::unit_text {row} {
    if {[dict get $row unit] eq "%"} {
        return "\\%"
    }
    if {[dict get $row unit] ne ""} {
        return [dict get $row unit]
    }
    return [expr {[dict get $row statistic] ne "" ? "ratio" : "count"}]
}

proc datasheet::status_text {status stretch pending} {
    set text [dict get {met met missed {not met} measured {measured, no limit} {not measured} {not measured}} $status]
    if {$stretch} {
        append text " (stretch)"
    }
    if {$pending ne ""} {
        append text ", pending"
    }
    return $text
}

# one line of the electrical table
proc datasheet::table_line {config_name config name result} {
    set row [dict get $config rows $name]
    set label "[title $row] (``$name``"
    if {[dict get $config kind] ne "models"} {
        append label " of ``$config_name``"
    }
    append label ")"
    set figures [dict get $result figures]
    set all [dict keys [dict get $config corners]]
    set bench [dict get $row bench]
    set cornerless [expr {[dict exists $config benches $bench] && [dict get $config benches $bench no_corners] ne ""}]
    if {[llength $figures]} {
        set corners [dict get $figures corners]
        if {[llength $corners] < [llength $all] && !$cornerless} {
            append label ", at [join $corners {, }]"
        }
        if {[dict get $row samples]} {
            append label ", [dict get $row samples] samples a corner"
        }
        set least [number [dict get $figures least]]
        set greatest [number [dict get $figures greatest]]
        set typical [expr {[dict get $figures typical] eq "" ? "not run at tt" : [number [dict get $figures typical]]}]
    } else {
        set least "not measured"
        set typical "not measured"
        set greatest "not measured"
    }
    return [list $label $least $typical $greatest [unit_text $row] [limit_text $row] \
        [status_text [dict get $result status] [dict get $row stretch] [dict get $result pending]] \
        [dict get $result source]]
}

proc datasheet::paragraph {text} {
    return [crossings::wrap $text]
}

proc datasheet::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

proc datasheet::figure_block {image caption} {
    set lines [lmap line [split [crossings::wrap $caption] \n] {string cat "   " $line}]
    return [list ".. figure:: $image" "   :width: 90%" "" {*}$lines ""]
}

proc datasheet::locked_noise_section {data run_label} {
    variable locked_terms
    set figures [dict get $data locked_noise figures]
    set text [heading "Phase noise of the locked carrier" -]
    lappend text [paragraph "Within the loop bandwidth the carrier's phase noise is set by the loop.\
        The loop bench sums it at each corner through the loop's linear equations with the elements\
        that it measures (Icp, Kvco, C1, R2, C2, R3 and C3, N = 32 and the sampling delay of half a\
        reference period). The terms are the VCO's own noise (the phase_noise bench's estimate),\
        R2's and R3's thermal noise, the pump's current noise while up and dn are both on, the\
        reference and the divider. No row judges these figures. The loop bench's log states its\
        estimates and assumptions:"] ""
    foreach note [dict get $data locked_noise notes] {
        lappend text [crossings::wrap "- [crossings::rst_escape $note]" "  "]
    }
    lappend text ""
    set header {Corner {VCO alone} {VCO} {R2} {R3} {Pump} {Reference} {Divider} {Locked}}
    set lines [list $header]
    dict for {corner row} $figures {
        set line [list $corner [format %.1f [dict get $row vco_alone]]]
        foreach term [list {*}$locked_terms locked] {
            lappend line [format %.1f [dict get $row $term]]
        }
        lappend lines $line
    }
    lappend text [crossings::rst_table "Phase noise at 1 MHz offset in dBc/Hz, [bench_label $data loop $run_label]" \
        "18 10 8 8 8 8 10 9 9" $lines] ""
    lappend text {*}[figure_block datasheet_locked_noise.png "Phase noise at tt against offset\
        ([bench_label $data loop $run_label]): the VCO alone, the locked carrier, and each contribution to it."]
    return $text
}

proc datasheet::document {data} {
    variable ports
    variable notes
    set commit [dict get $data commit]
    set date [dict get $data date]
    set main [dict get $data main]
    set config [dict get $data configs $main config]
    set corners [dict get $config corners]
    set run_label "CI run of $commit on $date"

    # ports must be those of the top level
    set port_names {}
    foreach {name direction function} $ports {
        lappend port_names $name
    }
    if {[lsort $port_names] ne [lsort [dict get $data ports]]} {
        error "datasheet: hulver_pll has the ports [dict get $data ports], the datasheet [join $port_names { }]"
    }

    set text {}
    lappend text ".." "   Generated by scripts/datasheet.tcl (make datasheet RUN=...) from the CI run" \
        "   of commit $commit, whose reports were written $date." \
        "   Edit the generator, not this file." ""
    lappend text {*}[heading "hulver-synth" =]
    lappend text [paragraph "hulver-synth is an integer-N charge-pump frequency synthesizer for IHP\
        SG13G2. It makes the 916.0 MHz carrier for the transmitter of a battery-powered sensor node\
        in the 915 MHz ISM band by multiplying a 28.625 MHz reference by 32, through a CML\
        divide-by-4 prescaler and a divide-by-8 counter. It is built on sg13_lv devices. The analog\
        blocks are transistor-level schematics on the kit, the VCO core (vco_core) is drawn and\
        extracted, and the counter is SystemVerilog synthesised onto the kit's standard cells."] ""
    lappend text [paragraph "The loop starts phase-aligned. The prescaler and the counter are held in\
        reset until a start timer on the reference releases them, so the first feedback edge comes\
        within a VCO cycle of its reference edge, and the loop only removes a frequency error of at\
        most half a band step. Every bias current is a temperature-flat voltage across an rppd\
        resistor of the loop filter's kind, so the pump current times the filter's zero resistor\
        holds over process and temperature. The tank coil (10 nH, Q 10 at 916 MHz, centre tap to\
        vdd) sits outside the core."] ""
    set verdicts [lmap name [dict keys [dict get $data configs]] {
        format "SIGNOFF %s on %s" [dict get $data configs $name report verdict] $name
    }]
    set open [expr {[string first OPEN [join $verdicts]] >= 0 ? " OPEN means that every failing item is\
        listed in signoff/pending." : ""}]
    lappend text [paragraph "Every figure in the tables and plots below comes from one run of .ci/run\
        in a clean clone of commit $commit, whose sign-off reports were written $date. signoff's\
        verdicts in that run were [join $verdicts { and }].$open This file and its plots were\
        generated from the run by scripts/datasheet.tcl (make datasheet RUN=CLONE)."] ""

    # ports and conditions
    lappend text {*}[heading "Ports" -]
    set lines [list {Port Direction Function}]
    foreach {name direction function} $ports {
        lappend lines [list $name $direction $function]
    }
    lappend text [crossings::rst_table Ports "12 10 60" $lines] ""

    lappend text {*}[heading "Operating conditions" -]
    lappend text [crossings::rst_table "Operating conditions" "30 40" {
        {Parameter Value}
        {Supply {1.08 to 1.32 V}}
        {Temperature {-20 to 85 C}}
        {Reference {28.625 MHz, CMOS levels}}
        {{Divide ratio} {32 (prescaler 4, counter 8)}}
        {Output {916.0 MHz, differential on lo_p and lo_n}}
        {{Tank coil} {10 nH differential, Q 10 at 916 MHz, centre tap to vdd}}
        {{Wiring outside the core} {100 fF a side, an estimate}}
    }] ""
    set lines [list {Corner Process Supply Temperature Resistors Capacitors}]
    dict for {name corner} $corners {
        lappend lines [list $name [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" [dict get $corner res] [dict get $corner cap]]
    }
    lappend text [paragraph "The process corners below are those of the specification's limits\
        ([join [lmap file [dict get $config files] {expr {[string match *limits* $file] ? $file : [continue]}}] {, }]).\
        The last two pair each MOS extreme with the opposite extreme of the resistors and\
        capacitors. A row holds at every corner unless it names fewer."] ""
    lappend text [crossings::rst_table "Process corners" "18 10 10 12 12 12" $lines] ""

    # electrical characteristics
    lappend text {*}[heading "Electrical characteristics" -]
    lappend text [paragraph "The table has a line for every row of the specification in both\
        configurations. Least and greatest are taken over the corners at which the row was run,\
        and typical is the tt figure. For a row judged over mismatch samples, least and greatest\
        are taken over every sample and typical is the mean of the tt samples. The limits are\
        those of the limits files, and whether a row is met is signoff's own judgement in the\
        run's spec/table.md. A stretch row gates nothing."] ""
    set drawn_configs [lmap name [dict keys [dict get $data configs]] {
        expr {[dict get $data configs $name config kind] eq "analog" ? $name : [continue]}
    }]
    lappend text [paragraph "The source says which netlist gave the figure. Extracted layout marks\
        the rows of the drawn block's own configuration ([join $drawn_configs {, }]), which\
        signoff judges on the extraction, with the coil and the schematics of the blocks around\
        it in the bench. Extracted core means that the bench of the whole IP simulates the\
        extraction of [join [dict get $config drawn] {, }] with every other block as its\
        schematic. A model figure comes from the loop's equations or its real-number model, and\
        the counter's rows come from its RTL, its synthesised netlist or its routed layout."] ""
    set lines [list {Parameter Least Typical Greatest Unit Limit Status Source}]
    set open {}
    set row_names {}
    dict for {name entry} [dict get $data configs] {
        set entry_config [dict get $entry config]
        dict for {row result} [dict get $entry rows] {
            lappend lines [table_line $name $entry_config $row $result]
            lappend row_names $row
            if {[dict get $result status] in {missed {not measured}} || [dict get $result pending] ne ""} {
                lappend open [list $name $row $result]
            }
        }
    }
    lappend text [crossings::rst_table "Electrical characteristics, $run_label" "30 8 8 8 7 12 10 17" $lines] ""
    dict for {name note} $notes {
        if {$name in $row_names} {
            lappend text [paragraph $note] ""
        }
    }
    if {[llength $open]} {
        set names [lmap item $open {string cat ``[lindex $item 1]``}]
        lappend text [paragraph "These rows are not met, have no figure or are pending in this run:\
            [join $names {, }]. The reasons that signoff/pending gives are listed under What is not\
            verified."] ""
    }

    # band selection
    lappend text {*}[heading "Band selection" -]
    lappend text [paragraph "The band is a static input (band1, band0), and code 0 is the highest\
        band. The benches pick it by one rule. The loaded VCO runs in each of the four bands with vtune driven from the bias's own vpre (vdd - 0.6 V) through the loop\
        filter's 1.4 kohm, in the same netlist and corner, and the band whose frequency lies\
        nearest 916.0 MHz is picked. A tie goes to the lower code. The table gives each band's\
        frequency at vpre from the tune bench and the band that the lock bench's own search picked."] ""
    set lines [list {Corner {vpre (V)} {Band 0 (MHz)} {Band 1 (MHz)} {Band 2 (MHz)} {Band 3 (MHz)} {Band picked}}]
    set differ {}
    dict for {corner pick} [dict get $data picks] {
        lappend lines [list $corner [format %.3f [dict get $pick vpre]] \
            {*}[lmap value [dict get $pick frequencies] {format %.1f $value}] [dict get $pick band]]
        if {[dict get $pick tune_band] != [dict get $pick band]} {
            lappend differ "$corner (band [dict get $pick tune_band])"
        }
    }
    lappend text [crossings::rst_table "Band picked at each corner, [bench_label $data tune $run_label]; the pick from the lock bench" "18 9 11 11 11 11 9" $lines] ""
    if {[llength $differ]} {
        lappend text [paragraph "The tune bench's own search picked another band at [join $differ {, }]."] ""
    }

    # standby
    lappend text {*}[heading "Standby current" -]
    set rows [dict get $config rows]
    set standby_rows [lmap name [dict keys $rows] {expr {[dict get $rows $name bench] eq "standby" ? $name : [continue]}}]
    if {![llength $standby_rows]} {
        error "datasheet: no row of $main reads the standby bench"
    }
    set values [dict get $data configs $main values]
    set header [list Corner "en low (uA)"]
    foreach name $standby_rows {
        lappend header "``$name`` ([unit_text [dict get $rows $name]])"
    }
    set lines [list $header]
    dict for {corner current} [dict get $data standby] {
        set line [list $corner [number $current]]
        foreach name $standby_rows {
            set found [lmap entry [dict get $values $name] {expr {[lindex $entry 0] eq $corner ? [lindex $entry 3] : [continue]}}]
            if {[llength $found] != 1} {
                error "datasheet: [llength $found] values of $name at $corner, not one"
            }
            lappend line [number [lindex $found 0]]
        }
        lappend lines $line
    }
    set limits [lmap name $standby_rows {format "%s is %s %s" $name [limit_text [dict get $rows $name]] [unit_text [dict get $rows $name]]}]
    set currents [dict get $data standby]
    set highest [highest $currents]
    lappend text [paragraph "With en low the whole IP is powered down and a standby source holds vpre\
        on the loop filter. The standby bench measures the supply current with en low and the\
        reference held low, and then the largest rise of that current while the reference rests\
        anywhere from 0 V to vdd. The first figure has no row in the specification, and it is\
        greatest at $highest ([number [dict get $currents $highest]] uA). The limit of\
        [join $limits {, and of }]."] ""
    lappend text [crossings::rst_table "Standby current, [bench_label $data standby $run_label]" "20 16 30" $lines] ""

    lappend text {*}[supply_ripple [file join [dict get $data run] build signoff $main spec] [dict keys $corners] [bench_label $data tune $run_label]]

    # plots
    lappend text {*}[heading "Plots" -]
    lappend text {*}[figure_block datasheet_tune.png "Tuning curves of the extracted core, loaded by the\
        prescaler, in each band at every corner ([bench_label $data tune $run_label]). The grey horizontal lines\
        mark 890 and 945 MHz and the vertical ones vtune 0.3 and 0.85 V."]
    lappend text {*}[figure_block datasheet_lock.png "Lock from enable at tt ([bench_label $data lock $run_label]):\
        the output frequency averaged over each reference period, and vcp and vtune."]
    set pn [dict get $data phase_noise values]
    lappend text {*}[figure_block datasheet_phase_noise.png "VCO phase noise at tt against offset,\
        a Leeson estimate from the figures that the phase_noise bench printed ([bench_label $data phase_noise $run_label]): a\
        noise factor of [number [dict get $pn noise_factor]] from .noise of the pair and tail, the\
        tank's loaded Q of [number [dict get $pn q_loaded]] and Rp of [number [dict get $pn rp_ohm]] ohm\
        from an .ac sweep, and the carrier's amplitude of [number [dict get $pn amplitude_v]] V at\
        [number [dict get $pn f0_mhz]] MHz from the transient. The formula has no flicker term, so\
        the curve leaves out the 1/f^3 region and reads low close to the carrier. The marker is\
        the bench's own figure at 1 MHz, which adds the tail current's term\
        ([number [dict get $pn pn_tail_1mhz_dbc]] dBc/Hz from K_I of [number [dict get $pn k_i_mhz_per_ma]] MHz/mA\
        and [number [dict get $pn tail_noise_pa]] pA/rtHz of tail current noise) to the Leeson estimate of\
        [number [dict get $pn pn_leeson_1mhz_dbc]] dBc/Hz. The VCO curve with that term over offset is in\
        the plot of the locked carrier's phase noise."]
    lappend text {*}[figure_block vco_core_layout.png "Layout of vco_core, 159.1 by 129.3 um. The\
        picture is not made from the run: make plots draws it from the GDS that make layout writes."]
    lappend text {*}[locked_noise_section $data $run_label]

    # limits of what the figures show
    lappend text {*}[heading "What is not verified" -]
    set blocks [lmap cell [dict get $config cells] {expr {$cell in [dict get $config drawn] ? [continue] : $cell}}]
    lappend text [paragraph "Only [join [dict get $config drawn] {, }] is drawn. Every other block\
        ([join $blocks {, }]) is simulated from its netlist with no layout (the counter's is\
        synthesised, the others are schematics), and the wiring outside the core is an estimate\
        of 100 fF a side. Only capacitance is extracted from the core."] ""
    lappend text [paragraph "The phase noise is a Leeson estimate, because ngspice has no periodic\
        noise analysis. Its noise factor comes from .noise at the oscillator's dc operating\
        point, while the pair switches, so the noise of this clocked circuit is an estimate. For\
        the same reason the noise of the pump and of the divider in the locked carrier's phase\
        noise is an estimate, and the pfd's own noise is left out."] ""
    lappend text [paragraph "signoff's reports of the run note these points:"] ""
    dict for {name entry} [dict get $data configs] {
        foreach note [report_notes [dict get $entry report] [dict get $entry config]] {
            lappend text [crossings::wrap "- $name: [crossings::rst_escape $note]" "  "]
        }
    }
    foreach note [dict get $data phase_noise notes] {
        lappend text [crossings::wrap "- phase_noise bench: [crossings::rst_escape $note]" "  "]
    }
    lappend text ""
    if {[llength [dict get $data pending]]} {
        lappend text [paragraph "These items of the run's signoff/pending were open:"] ""
        foreach entry [dict get $data pending] {
            lassign $entry key reason
            lappend text [crossings::wrap "- ``$key``: [crossings::rst_escape $reason]" "  "]
        }
        lappend text ""
    }
    return [join $text \n]
}

# notes of the checks that ran, which say what was left out or estimated; the
# reasons of rows for their corners, stretch results and the per-bench lists
# of schematic blocks are in the table and the text already
proc datasheet::report_notes {report config} {
    set notes {}
    dict for {check entry} [dict get $report checks] {
        if {![dict exists $entry notes] || [dict get $entry status] eq "n/a"} continue
        foreach note [dict get $entry notes] {
            set first [lindex [regexp -inline {^[A-Za-z0-9_]+} $note] 0]
            if {[dict exists $config rows $first] && [regexp {^[A-Za-z0-9_]+(:| is )} $note]} continue
            if {[string match "stretch row *" $note]} continue
            if {[string match "*simulated from the SPICE netlist, with no layout extracted" $note]} continue
            if {$note ni $notes} {
                lappend notes $note
            }
        }
    }
    return $notes
}

proc datasheet::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "datasheet: usage: datasheet.tcl RUN \[DOC\]"
    }
    lassign $arguments run doc
    if {$doc eq ""} {
        set doc [file join $root doc]
    }
    set run [file normalize $run]
    set data [collect $run [identity $run]]
    set text [document $data]
    plots $data [file join $root build datasheet] $doc

    set output [file join $doc datasheet.rst]
    set handle [open $output.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.new $output
    puts "datasheet: $output written from commit [dict get $data commit] ([dict get $data date])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
