source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval prescaler_start {
    variable release 80.05e-9
    variable clock_hz 916.0e6
    variable edges 9
}

# delay from release to the first output edge, and the worst departure of the
# following half periods from two clock cycles; a lost or extra toggle shows
# as an error near a whole half period
proc prescaler_start::figures {times values release clock_hz edges} {
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $release} {
            lappend xs $t
            lappend ys $v
        }
    }
    set crossings [lrange [wave::crossings $xs $ys 0.0 both] 0 [expr {$edges - 1}]]
    if {[llength $crossings] < $edges} {
        error "prescaler_start: [llength $crossings] output edges after release, expected $edges"
    }
    set half [expr {2.0 / $clock_hz}]
    set worst 0.0
    foreach a [lrange $crossings 0 end-1] b [lrange $crossings 1 end] {
        set worst [expr {max($worst, abs($b - $a - $half))}]
    }
    return [list [expr {([lindex $crossings 0] - $release) * 1e9}] [expr {$worst * 1e12}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [file join $env(SIGNOFF_DIR) prescaler_out.txt]
    if {[catch {
        set rows [wave::read_table $path {out}]
        lassign [prescaler_start::figures [wave::column $rows 0] [wave::column $rows 1] \
            $prescaler_start::release $prescaler_start::clock_hz $prescaler_start::edges] first worst
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "first_edge_ns = [format %.4f $first]"
    puts "half_period_error_ps = [format %.2f $worst]"
}
