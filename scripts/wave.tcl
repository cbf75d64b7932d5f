package provide hulver::wave 1.0

namespace eval wave {
    namespace export read_table crossings column mean
}

# ngspice wrdata writes x y pairs for every vector; with one sweep and n vectors
# a row holds 2n numbers, so the x column is kept once
proc wave::read_table {path {names {}}} {
    if {![file exists $path]} {
        error "wave: no such file $path"
    }
    set handle [open $path r]
    set rows {}
    set width -1
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            # string is double takes nan and inf, which would pass every comparison
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                close $handle
                error "wave: $path: not a number '$field'"
            }
        }
        if {$width < 0} {
            set width [llength $fields]
            if {$width < 2 || $width % 2} {
                close $handle
                error "wave: $path: odd row of $width fields"
            }
        } elseif {[llength $fields] != $width} {
            close $handle
            error "wave: $path: row of [llength $fields] fields after rows of $width"
        }
        set row [list [lindex $fields 0]]
        for {set i 1} {$i < $width} {incr i 2} {
            lappend row [lindex $fields $i]
        }
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} {
        error "wave: $path: fewer than two rows"
    }
    if {[llength $names] && [llength $names] != [llength [lindex $rows 0]] - 1} {
        error "wave: $path: [expr {[llength [lindex $rows 0]] - 1}] vectors, expected [llength $names]"
    }
    return $rows
}

proc wave::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc wave::mean {values} {
    if {![llength $values]} {
        error "wave: mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# times where y crosses level, linearly interpolated; edge is rise, fall or both
proc wave::crossings {xs ys level {edge rise}} {
    set times {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set below0 [expr {$y0 < $level}]
        set below1 [expr {$y < $level}]
        if {$below0 != $below1} {
            set rising [expr {$below0 && !$below1}]
            if {$edge eq "both" || ($edge eq "rise" && $rising) || ($edge eq "fall" && !$rising)} {
                lappend times [expr {$x0 + ($level - $y0) * ($x - $x0) / double($y - $y0)}]
            }
        }
        set x0 $x
        set y0 $y
    }
    return $times
}
