source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval bias_loop {
    namespace export open_subckt phase_margin
}

# copy of .subckt bias as bias_open, with the amplifier gates on new ports
# and the two branch nodes brought out, so that a bench can break the loop
proc bias_loop::open_subckt {text} {
    regsub -all {\n\+} $text { } text
    set body {}
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $fields 1] eq "bias"} {
                set inside 1
                lappend body [join [concat .subckt bias_open [lrange $fields 2 end] amp_inp amp_inn branch_a branch_b]]
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend body .ends
            if {[llength $found] != 2} {
                error "bias_loop: amplifier inputs not found in bias"
            }
            return [join $body \n]
        }
        switch -- $first {
            xmamp_p { lset fields 2 amp_inp; lappend found p; set line [join $fields] }
            xmamp_n { lset fields 2 amp_inn; lappend found n; set line [join $fields] }
        }
        lappend body $line
    }
    error "bias_loop: no complete .subckt bias"
}

# phase margin in degrees at the first fall of |T| through 1; phases in
# degrees, continuous, with T positive at the lowest frequency
proc bias_loop::phase_margin {freqs mags phases} {
    if {[llength $freqs] < 2 || [llength $mags] != [llength $freqs] || [llength $phases] != [llength $freqs]} {
        error "bias_loop: need equal lists of at least two points"
    }
    if {[lindex $mags 0] < 1.0} {
        error "bias_loop: loop gain below unity at the lowest frequency"
    }
    set offset [expr {360.0 * round([lindex $phases 0] / 360.0)}]
    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set m0 [lindex $mags $i]
        set m1 [lindex $mags $i+1]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases $i]
            set p1 [lindex $phases $i+1]
            set phase [expr {$p0 + $fraction * ($p1 - $p0) - $offset}]
            return [expr {180.0 + $phase}]
        }
    }
    error "bias_loop: loop gain never falls through unity"
}

proc bias_loop::run {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set handle [open $env(SIGNOFF_NETLIST) r]
    set netlist [read $handle]
    close $handle
    set handle [open [file join $root benches bias_loop.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [file join $env(SIGNOFF_DIR) bias_loop_run.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [open_subckt $netlist]
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set table [file join $env(SIGNOFF_DIR) bias_loop.txt]
    file delete $table
    cd $env(SIGNOFF_DIR)
    if {[catch {exec ngspice -b $deck > [file join $env(SIGNOFF_DIR) bias_loop.log] 2>@1} message]} {
        puts stderr "bias_loop: ngspice failed: $message"
        exit 1
    }
    set rows [wave::read_table $table]
    set margin [phase_margin [wave::column $rows 0] [wave::column $rows 1] [wave::column $rows 2]]
    puts [format "phase_margin_deg = %.2f" $margin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_loop::run} message]} {
        puts stderr $message
        exit 1
    }
}
