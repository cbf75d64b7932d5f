package require json

namespace eval flow {
    namespace export route_violations timing_report worst run
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the platform's RCX rules are nominal; max and min RC lie about 11% either side
    variable corners {
        slow {lib sg13g2_stdcell_slow_1p08V_125C.lib rc 1.11}
        fast {lib sg13g2_stdcell_fast_1p32V_m40C.lib rc 0.89}
    }
}

proc flow::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# detailed-route violations after the router's last iteration, from the
# route step's metrics (logs/.../5_2_route.json)
proc flow::route_violations {path} {
    set key detailedroute__route__drc_errors
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "flow: $path is not a metrics file: $metrics"
    }
    if {[catch {dict exists $metrics $key} found] || !$found} {
        error "flow: no $key in $path"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "flow: $key in $path is not a count: $count"
    }
    return $count
}

# {corner C setup_slack_ns X hold_slack_ns Y} from a summary that
# flow/timing.tcl wrote; each line once, each slack a finite number of ns (a
# corner without paths reports an infinite slack, which fails)
proc flow::timing_report {path corner} {
    set text [read_text $path]
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "flow: $path: unreadable line '$line'"
        }
        if {[dict exists $found $name]} {
            error "flow: $path: $name twice"
        }
        dict set found $name $value
    }
    if {![dict exists $found corner] || [dict get $found corner] ne $corner} {
        error "flow: $path is not a report of the $corner corner"
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $name]} {
            error "flow: no $name in $path"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || abs($value) >= 1e3} {
            error "flow: $name in $path is not a slack: $value"
        }
    }
    return [dict create corner $corner \
        setup_slack_ns [dict get $found setup_slack_ns] \
        hold_slack_ns [dict get $found hold_slack_ns]]
}

# the smallest setup and hold slack of the corners' reports, and the corner
# that each came from
proc flow::worst {reports} {
    if {![llength $reports]} {
        error "flow: no corner reports"
    }
    set result [dict create]
    foreach name {setup_slack_ns hold_slack_ns} {
        set worst ""
        foreach report $reports {
            set value [dict get $report $name]
            if {$worst eq "" || $value < $worst} {
                set worst $value
                set corner [dict get $report corner]
            }
        }
        dict set result $name $worst
        dict set result [string map {slack_ns corner} $name] $corner
    }
    return $result
}

# a command with its output in log, failing with the log's tail
proc flow::logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-30 end]
        error "flow: [lindex $args 0] failed, see $log:\n[join $tail \n]"
    }
}

proc flow::run {} {
    variable root
    variable corners
    foreach {name default} {PDK_ROOT /opt/pdk FLOW_HOME /opt/orfs/flow} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            set ::env($name) $default
        }
    }
    # Yosys's abc hangs where TMPDIR is long
    set ::env(TMPDIR) /tmp
    set work [file join $root build flow]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    }
    file delete -force $work
    file mkdir [file join $work timing]

    # the stock flow, on one thread, with nothing written under FLOW_HOME
    logged [file join $work make.log] make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 finish
    set base [file join ihp-sg13g2 counter base]
    set results [file join $work results $base]
    set violations [route_violations [file join $work logs $base 5_2_route.json]]

    set reports {}
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    dict for {corner setting} $corners {
        set report [file join $work timing $corner.txt]
        array set ::env [list \
            TIMING_ODB [file join $results 6_final.odb] \
            TIMING_CORNER $corner \
            TIMING_LIB [file join $kit [dict get $setting lib]] \
            TIMING_SDC [file join $root flow counter.sdc] \
            TIMING_RULES [file join $::env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules] \
            TIMING_RC_FACTOR [dict get $setting rc] \
            TIMING_REPORT $report]
        logged [file join $work timing $corner.log] \
            openroad -exit -no_init -threads 1 [file join $root flow timing.tcl]
        lappend reports [timing_report $report $corner]
    }
    return [dict merge [dict create route_violations $violations] [worst $reports]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run} figures]} {
        puts stderr $figures
        exit 1
    }
    puts "route_violations = [dict get $figures route_violations]"
    puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
    puts "hold_slack_ns = [dict get $figures hold_slack_ns]"
    puts stderr "worst setup at [dict get $figures setup_corner], worst hold at [dict get $figures hold_corner]"
}
