# data for the plots in doc/: the lock transient from a lock run's table, and
# the tuning curves from a tune run's log; gnuplot draws them
source [file join [file dirname [file normalize [info script]]] wave.tcl]

proc lock_data {table out} {
    set rows [wave::read_table $table {lo vcp vtune idd}]
    set times [wave::column $rows 0]
    set edges [wave::crossings $times [wave::column $rows 1] 0.0 rise]
    set handle [open $out w]
    puts $handle "# time_us frequency_mhz"
    for {set i 0} {$i + 32 < [llength $edges]} {incr i 32} {
        set first [lindex $edges $i]
        set last [lindex $edges [expr {$i + 32}]]
        puts $handle [format "%.5f %.5f" [expr {($first + $last) * 0.5e6}] [expr {32.0 / ($last - $first) / 1e6}]]
    }
    close $handle
    set handle [open [file rootname $out]_vtune.dat w]
    puts $handle "# time_us vcp_v vtune_v"
    set step 0
    foreach row $rows {
        if {[incr step] % 50} continue
        puts $handle [format "%.5f %.5f %.5f" [expr {[lindex $row 0] * 1e6}] [lindex $row 2] [lindex $row 3]]
    }
    close $handle
}

proc tune_data {values out} {
    set handle [open $values r]
    set points {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^f_band(\d)_(\d+)mv_mhz = ([-0-9.eE+]+)} $line -> band millivolts frequency]} {
            dict lappend points $band [list [expr {[scan $millivolts %d] / 1000.0}] $frequency]
        }
    }
    close $handle
    if {![dict size $points]} {
        error "plots: no tuning points in $values"
    }
    set handle [open $out w]
    foreach band [lsort [dict keys $points]] {
        puts $handle "# band $band"
        foreach point [lsort -real -index 0 [dict get $points $band]] {
            puts $handle [join $point " "]
        }
        puts $handle "\n"
    }
    close $handle
}

lassign $argv kind input output
switch -- $kind {
    lock { lock_data $input $output }
    tune { tune_data $input $output }
    default { error "plots: unknown kind '$kind'" }
}
