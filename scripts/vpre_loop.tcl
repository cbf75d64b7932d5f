source [file join [file dirname [file normalize [info script]]] bias_loop.tcl]

namespace eval vpre_loop {
    namespace export open_subckt
}

# copy of .subckt bias as vpre_open, with the drive transistor's gate on
# drive_in and drive_g brought out
proc vpre_loop::open_subckt {text} {
    bias_loop::split_subckt $text bias vpre_open {{xmdrive 2 drive_g drive_in}} drive_g "drive transistor"
}

proc vpre_loop::run {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST) r]
    set netlist [read $handle]
    close $handle
    lassign [bias_loop::simulate vpre_loop [open_subckt $netlist] {vpre_loop_precharge.txt vpre_loop_released.txt}] precharge released
    set precharge_margin [bias_loop::table_margin $precharge]
    set released_margin [bias_loop::table_margin $released]
    puts [format "phase_margin_precharge_deg = %.2f" $precharge_margin]
    puts [format "phase_margin_released_deg = %.2f" $released_margin]
    puts [format "phase_margin_deg = %.2f" [expr {min($precharge_margin, $released_margin)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vpre_loop::run} message]} {
        puts stderr $message
        exit 1
    }
}
