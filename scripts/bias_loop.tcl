source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval bias_loop {
    namespace export split_subckt open_subckt phase_margin simulate
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# copy of .subckt name as copy, where each cut {instance terminal old new}
# moves one terminal of one instance from net old onto net new. The new nets,
# then the nodes in outside, become ports after the original ones.
proc bias_loop::split_subckt {text name copy cuts outside what} {
    regsub -all {\n\+} $text { } text
    set body {}
    set inside 0
    set found {}
    set new {}
    foreach cut $cuts {
        lappend new [lindex $cut 3]
    }
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $fields 1] eq $name} {
                set inside 1
                lappend body [join [concat .subckt $copy [lrange $fields 2 end] $new $outside]]
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend body .ends
            if {[llength $found] != [llength $cuts]} {
                error "bias_loop: $what not found in $name"
            }
            return [join $body \n]
        }
        foreach cut $cuts {
            lassign $cut instance terminal old net
            if {$first ne [string tolower $instance]} continue
            if {[lindex $fields $terminal] ne $old} {
                error "bias_loop: $instance terminal $terminal is '[lindex $fields $terminal]', not $old"
            }
            lset fields $terminal $net
            lappend found $instance
            set line [join $fields]
        }
        lappend body $line
    }
    error "bias_loop: no complete .subckt $name"
}

# copy of .subckt bias as bias_open, with the amplifier gates on new ports
# and the two branch nodes brought out, so that a bench can break the loop
proc bias_loop::open_subckt {text} {
    split_subckt $text bias bias_open {{xmamp_p 2 branch_b amp_inp} {xmamp_n 2 branch_a amp_inn}} \
        {branch_a branch_b} "amplifier inputs"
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

# runs benches/NAME.sp in the run folder, with the header, the cells and the
# open copies after its title. Its tables are deleted first, so that a failed
# run leaves none behind.
proc bias_loop::simulate {name copies tables} {
    global env
    variable root
    set handle [open [file join $root benches $name.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [file join $env(SIGNOFF_DIR) ${name}_run.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $copies
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    foreach table $tables {
        file delete [file join $env(SIGNOFF_DIR) $table]
    }
    cd $env(SIGNOFF_DIR)
    if {[catch {exec ngspice -b $deck > [file join $env(SIGNOFF_DIR) $name.log] 2>@1} message]} {
        error "$name: ngspice failed: $message"
    }
    set paths {}
    foreach table $tables {
        lappend paths [file join $env(SIGNOFF_DIR) $table]
    }
    return $paths
}

# margin of a table of frequency, |T| and the phase of T in degrees
proc bias_loop::table_margin {path} {
    set rows [wave::read_table $path]
    phase_margin [wave::column $rows 0] [wave::column $rows 1] [wave::column $rows 2]
}

proc bias_loop::run {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST) r]
    set netlist [read $handle]
    close $handle
    set table [simulate bias_loop [open_subckt $netlist] bias_loop.txt]
    puts [format "phase_margin_deg = %.2f" [table_margin $table]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_loop::run} message]} {
        puts stderr $message
        exit 1
    }
}
