package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bias_loop.tcl]

# loop gain a0 / ((1 + jf/p1)(1 + jf/p2)) on a log grid, and its exact margin
proc two_pole {a0 p1 p2} {
    set freqs {}; set mags {}; set phases {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {10 ** (1 + $i / 50.0)}]
        lappend freqs $f
        lappend mags [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        lappend phases [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
    }
    return [list $freqs $mags $phases]
}

proc exact_margin {a0 p1 p2} {
    set low 1.0; set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2)) > 1} {set low $f} else {set high $f}
    }
    expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}
}

test bias_loop-1 {one pole gives about 90 degrees} -body {
    lassign [two_pole 100 1e4 1e12] freqs mags phases
    expr {abs([bias_loop::phase_margin $freqs $mags $phases] - [exact_margin 100 1e4 1e12]) < 0.2}
} -result 1

test bias_loop-2 {two poles give the exact margin} -body {
    lassign [two_pole 1000 1e3 1e6] freqs mags phases
    expr {abs([bias_loop::phase_margin $freqs $mags $phases] - [exact_margin 1000 1e3 1e6]) < 0.2}
} -result 1

test bias_loop-3 {a phase that starts a turn away gives the same margin} -body {
    lassign [two_pole 1000 1e3 1e6] freqs mags phases
    set shifted {}
    foreach phase $phases {lappend shifted [expr {$phase - 360}]}
    expr {abs([bias_loop::phase_margin $freqs $mags $shifted] - [exact_margin 1000 1e3 1e6]) < 0.2}
} -result 1

test bias_loop-4 {gain below unity from the start fails} -body {
    lassign [two_pole 0.5 1e3 1e6] freqs mags phases
    bias_loop::phase_margin $freqs $mags $phases
} -returnCodes error -match glob -result {*below unity*}

test bias_loop-5 {gain that never falls through unity fails} -body {
    bias_loop::phase_margin {1 2 3} {10 9 8} {0 -1 -2}
} -returnCodes error -match glob -result {*never falls*}

test bias_loop-6 {lists of unequal length fail} -body {
    bias_loop::phase_margin {1 2 3} {10 0.1} {0 -1 -2}
} -returnCodes error -match glob -result {*equal lists*}

set netlist {* header
.subckt other a b
XMamp_p a b c d sg13_lv_nmos w=1u
.ends
.subckt bias vdd vss en ivco
XMamp_p mirror_d branch_b tail vss sg13_lv_nmos w=4u
+ l=1u
XMamp_n pbias branch_a tail vss sg13_lv_nmos w=4u l=1u
XMcore_a branch_a pbias vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends
}

test bias_loop-7 {open copy moves the amplifier gates to new ports} -body {
    bias_loop::open_subckt $netlist
} -result {.subckt bias_open vdd vss en ivco amp_inp amp_inn branch_a branch_b
XMamp_p mirror_d amp_inp tail vss sg13_lv_nmos w=4u l=1u
XMamp_n pbias amp_inn tail vss sg13_lv_nmos w=4u l=1u
XMcore_a branch_a pbias vdd vdd sg13_lv_pmos w=4u l=0.5u
.ends}

test bias_loop-8 {a bias without its amplifier fails} -body {
    bias_loop::open_subckt ".subckt bias vdd vss\nXMcore_a a b vdd vdd sg13_lv_pmos\n.ends\n"
} -returnCodes error -match glob -result {*amplifier inputs not found*}

test bias_loop-9 {a netlist without bias fails} -body {
    bias_loop::open_subckt ".subckt other a b\n.ends\n"
} -returnCodes error -match glob -result {*no complete*}

test bias_loop-10 {a cut on a net other than the one named fails} -body {
    bias_loop::split_subckt $netlist bias bias_open {{xmamp_p 2 branch_a amp_inp}} {} "amplifier input"
} -returnCodes error -match glob -result {*terminal 2 is 'branch_b', not branch_a*}

test bias_loop-11 {a split with no cut renames the subckt and adds the ports} -body {
    lindex [split [bias_loop::split_subckt $netlist bias bias_copy {} tail "nothing"] \n] 0
} -result {.subckt bias_copy vdd vss en ivco tail}

proc write_table {name rows} {
    set path [makeFile {} $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row]
    }
    close $handle
    return $path
}

test bias_loop-12 {margin read from a wrdata table} -body {
    lassign [two_pole 1000 1e3 1e6] freqs mags phases
    set rows {}
    foreach f $freqs m $mags p $phases {
        lappend rows [list $f $m $f $p]
    }
    set margin [bias_loop::table_margin [write_table loop_known.txt $rows]]
    expr {abs($margin - [exact_margin 1000 1e3 1e6]) < 0.2}
} -result 1

test bias_loop-13 {a table with a missing phase fails} -body {
    bias_loop::table_margin [write_table loop_garbled.txt {{1e3 10 1e3 0} {1e4 5 1e4} {1e5 0.5 1e5 -90}}]
} -returnCodes error -match glob -result {*row of 3 fields*}

cleanupTests
