source [file join [file dirname [info script]] wave.tcl]

namespace eval cp {}

# rows of one phase: up alone or down alone asserted
proc cp::phase {rows which} {
    set half [expr {[tcl::mathfunc::max {*}[wave::column $rows 3] {*}[wave::column $rows 4]] / 2.0}]
    set picked {}
    foreach row $rows {
        lassign $row time vcp current up down
        set on_up [expr {$up > $half}]
        set on_down [expr {$down > $half}]
        if {($which eq "up" && $on_up && !$on_down) || ($which eq "down" && $on_down && !$on_up)} {
            lappend picked $row
        }
    }
    if {[llength $picked] < 2} {
        error "cp: no $which phase in the table"
    }
    return $picked
}

# pump current where vcp first reaches level, linearly interpolated
proc cp::current_at {rows level} {
    set previous {}
    foreach row $rows {
        if {[llength $previous]} {
            lassign $previous t0 v0 i0
            lassign $row t1 v1 i1
            if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
                return [expr {$i0 + ($level - $v0) * ($i1 - $i0) / ($v1 - $v0)}]
            }
        }
        set previous $row
    }
    error "cp: vcp never reaches $level V"
}

# worst |Iup - Idn| over their mean, in percent, and the mean at the centre level
proc cp::mismatch {rows low high step centre} {
    set up_rows [cp::phase $rows up]
    set down_rows [cp::phase $rows down]
    set worst 0.0
    set count [expr {int(round(($high - $low) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set level [expr {$low + $k * $step}]
        set up [cp::current_at $up_rows $level]
        set down [expr {-[cp::current_at $down_rows $level]}]
        set mean [expr {($up + $down) / 2.0}]
        if {$mean <= 0} {
            error "cp: no pump current at $level V"
        }
        set worst [expr {max($worst, 100.0 * abs($up - $down) / $mean)}]
    }
    set up [cp::current_at $up_rows $centre]
    set down [expr {-[cp::current_at $down_rows $centre]}]
    return [list $worst [expr {($up + $down) / 2.0}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set rows [wave::read_table [file join $env(SIGNOFF_DIR) cp_sweep.txt] {vcp current up down}]
    lassign [cp::mismatch $rows 0.3 0.85 0.01 0.55] worst mean
    puts [format "mismatch_pct = %.3f" $worst]
    puts [format "icp_ua = %.2f" [expr {$mean * 1e6}]]
}
