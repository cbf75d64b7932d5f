namespace eval reset_test {
    namespace export run parse
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the bench's two counts from its output; each must be printed once
proc reset_test::parse {output} {
    set counts [dict create]
    foreach name {unknown_outputs failures} {
        set found [regexp -all -inline -line "^$name = (\\S*)\$" $output]
        if {[llength $found] != 2} {
            error "reset_test: [expr {[llength $found] ? {more than one} : {no}}] $name line in the bench output"
        }
        set value [lindex $found 1]
        if {![string is digit -strict $value]} {
            error "reset_test: $name is not a count: '$value'"
        }
        dict set counts $name [scan $value %d]
    }
    return $counts
}

# the cell models of the kit
proc reset_test::models {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    return [list [file join $folder sg13g2_stdcell.v] [file join $folder sg13g2_udp.v]]
}

# compile and run the bench in folder on netlist; the compiler's and the
# run's output stay there as compile.log and run.log
proc reset_test::run {folder {netlist ""}} {
    variable root
    if {$netlist eq ""} {
        set netlist [file join $root build counter counter.v]
    }
    foreach path [list $netlist {*}[models]] {
        if {![file readable $path]} {
            error "reset_test: no $path[expr {$path eq $netlist ? " (make counter)" : ""}]"
        }
    }
    file mkdir $folder
    set image [file join $folder counter_reset_tb.vvp]
    set compile_log [file join $folder compile.log]
    set run_log [file join $folder run.log]
    file delete $image $run_log
    # the models' specify blocks bring 'sorry' notes on stderr, so the exit
    # code alone judges the compile
    set bench [file join $root logic counter_reset_tb.sv]
    if {[catch {exec iverilog -g2012 -o $image $bench $netlist {*}[models] >& $compile_log} message]} {
        error "reset_test: the compile failed, see $compile_log: $message"
    }
    if {[catch {exec vvp -n $image >& $run_log} message]} {
        error "reset_test: the run failed, see $run_log: $message"
    }
    set handle [open $run_log r]
    set output [read $handle]
    close $handle
    return [parse $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv folder netlist
    if {$folder eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR)
                          : [file join $reset_test::root build reset_test]}]
    }
    if {[catch {reset_test::run $folder $netlist} counts]} {
        puts stderr $counts
        exit 1
    }
    puts "unknown_outputs = [dict get $counts unknown_outputs]"
    puts "failures = [dict get $counts failures]"
}
