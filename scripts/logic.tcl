source [file join [file dirname [file normalize [info script]]] reset_test.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench [file join $root build model logic_bench]
    variable checks {divide_failures start_failures reset_failures toggle_failures missing_failures}
}

# counts of the bench's output, each check exactly once, and their sum
proc logic::counts {text} {
    variable checks
    set counts [dict create]
    foreach name [concat $checks failures] {
        set matches [regexp -all -inline -line "^$name = (\\d+)\$" $text]
        if {[llength $matches] != 2} {
            error "logic: [expr {[llength $matches] / 2}] lines of $name in the bench output"
        }
        dict set counts $name [lindex $matches 1]
    }
    set sum 0
    foreach name $checks {
        incr sum [dict get $counts $name]
    }
    if {$sum != [dict get $counts failures]} {
        error "logic: failures [dict get $counts failures] is not the sum $sum of the checks"
    }
    return $counts
}

proc logic::run {} {
    variable bench
    if {![file executable $bench]} {
        error "logic: no bench binary $bench (make model)"
    }
    set folder [file join [run_folder] logic]
    file mkdir $folder
    if {[catch {exec $bench 2>@1} output]} {
        error "logic: the bench failed: $output"
    }
    set handle [open [file join $folder bench.log] w]
    puts $handle $output
    close $handle
    set counts [counts $output]
    set reset [reset_test::run [file join $folder reset]]
    dict for {name value} $counts {
        puts "$name = $value"
    }
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
    puts "netlist_failures = [dict get $reset failures]"
}

proc logic::run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "logic: SIGNOFF_DIR is not set"
    }
    return $env(SIGNOFF_DIR)
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::run} message]} {
        puts stderr $message
        exit 1
    }
}
