package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root tests cases counter_tb.sv]
set work [makeDirectory counter_rtl]

# icarus run of the bench, returning its failures and unknown outputs
proc run_bench {source} {
    global bench work
    set image [file join $work bench.vvp]
    file delete $image
    exec iverilog -g2012 -o $image $source $bench
    set output [exec vvp -n $image]
    set counts {}
    foreach name {failures unknown_outputs} {
        if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
            error "no $name in the bench output:\n$output"
        }
        dict set counts $name $value
    }
    return $counts
}

# copy of the rtl with one substitution, which must change it
proc mutant {pattern replacement} {
    global root work
    set handle [open [file join $root rtl counter.sv] r]
    set text [read $handle]
    close $handle
    if {![regsub $pattern $text $replacement text]} {
        error "mutant: no match for $pattern"
    }
    set path [file join $work mutant.sv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test counter_rtl-1 {fifth ref edge start and divide by 8 from reset, no unknowns} -body {
    run_bench [file join $root rtl counter.sv]
} -result {failures 0 unknown_outputs 0}

test counter_rtl-2 {start on the fourth edge is caught} -body {
    dict get [run_bench [mutant {ref_count == 3'd4} {ref_count == 3'd3}]] failures
} -match regexp -result {^[1-9]}

test counter_rtl-3 {a terminal count of 7 is caught} -body {
    dict get [run_bench [mutant {clk_count == 3'd7} {clk_count == 3'd6}]] failures
} -match regexp -result {^[1-9]}

test counter_rtl-4 {an output left unknown after en falls is caught} -body {
    run_bench [mutant {ref_count <= 3'd0;\s*start <= 1'b0;} {ref_count <= 3'd0;}]
} -match regexp -result {failures [1-9]\d* unknown_outputs [1-9]}

removeDirectory counter_rtl
cleanupTests
