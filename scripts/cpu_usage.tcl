# CPU time of every process under a run of the project, by configuration
# and bench. The sampler reads /proc once a second, so a process shorter
# than that is missed; the whole run's total comes from the shell's time.

namespace eval cpu_usage {
    namespace export owner table
    variable tick 100.0
}

# configuration and bench (or check) that a path of a run under root belongs
# to; runs of other trees on the same machine are left out
proc cpu_usage::owner {path root} {
    set prefix [string trimright $root /]/build/signoff/
    if {[string first $prefix $path] != 0} {
        return {}
    }
    set parts [file split [string range $path [string length $prefix] end]]
    lassign $parts config kind bench
    if {$kind eq "spec" && $bench ne ""} {
        return [list $config $bench]
    }
    if {$kind ne ""} {
        return [list $config $kind]
    }
    if {$config ne ""} {
        return [list $config signoff]
    }
    return {}
}

# configuration and bench of a process from its working folder and the raw
# text of /proc/PID/cmdline, whose arguments are separated by NUL bytes; an
# argument is never read as a Tcl list, since any process on the machine
# may have quotes or braces in its command line
proc cpu_usage::process_owner {cwd cmdline root} {
    foreach path [concat [list $cwd] [split [string trimright $cmdline \0] \0]] {
        set where [owner $path $root]
        if {[llength $where]} {
            return $where
        }
    }
    return {}
}

# one line a process: pid, start, seconds of cpu, configuration, bench
proc cpu_usage::sample {output stop} {
    variable tick
    set root [pwd]
    set seen [dict create]
    while {![file exists $stop]} {
        foreach folder [glob -nocomplain -directory /proc -type d {[0-9]*}] {
            # a process may end between any two of these reads, and then
            # its files read empty or fail: it is left for the next round
            if {[catch {
                set handle [open [file join $folder stat] r]
                set stat [read $handle]
                close $handle
                set cwd [file readlink [file join $folder cwd]]
                set handle [open [file join $folder cmdline] r]
                set command [read $handle]
                close $handle
            }]} continue
            set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ) $stat] + 2}] end]]
            if {[llength $fields] < 20
                || ![string is wideinteger -strict [lindex $fields 11]]
                || ![string is wideinteger -strict [lindex $fields 12]]} continue
            set seconds [expr {([lindex $fields 11] + [lindex $fields 12]) / $tick}]
            set where [process_owner $cwd $command $root]
            if {![llength $where]} continue
            dict set seen "[file tail $folder] [lindex $fields 19]" [list $seconds {*}$where]
        }
        after 1000
    }
    set handle [open $output w]
    dict for {key value} $seen {
        puts $handle [concat $key $value]
    }
    close $handle
}

# minutes by configuration and bench from the sampler's lines, largest first
proc cpu_usage::table {lines} {
    set totals [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "cpu_usage: unreadable line '$line'"
        }
        lassign $fields - - seconds config bench
        if {![dict exists $totals "$config $bench"]} {
            dict set totals "$config $bench" 0.0
        }
        dict set totals "$config $bench" [expr {[dict get $totals "$config $bench"] + $seconds / 60.0}]
    }
    if {![dict size $totals]} {
        error "cpu_usage: no process was sampled"
    }
    set rows {}
    dict for {key minutes} $totals {
        lappend rows [list {*}$key $minutes]
    }
    return [lsort -real -decreasing -index 2 $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode first second
    if {[catch {
        switch -- $mode {
            sample {
                cpu_usage::sample $first $second
            }
            table {
                set handle [open $first r]
                set rows [cpu_usage::table [split [read $handle] \n]]
                close $handle
                set sum 0.0
                puts "| configuration | bench or check | CPU-minutes |"
                puts "|---|---|---|"
                foreach row $rows {
                    lassign $row config bench minutes
                    puts [format "| %s | %s | %.1f |" $config $bench $minutes]
                    set sum [expr {$sum + $minutes}]
                }
                puts [format "| all | sampled | %.1f |" $sum]
            }
            default {
                error "cpu_usage: mode '$mode' is not sample or table"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
