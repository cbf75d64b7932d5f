package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts reset_test.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [makeDirectory reset_test]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# copy of the netlist in the test's folder with one substitution, which must
# change it
proc faulty {pattern replacement} {
    global root work
    set handle [open [file join $root build counter counter.v] r]
    set text [read $handle]
    close $handle
    if {![regsub $pattern $text $replacement text]} {
        error "faulty: no match for $pattern"
    }
    set path [file join $work faulty.v]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the netlist as the RTL stands now
test reset_test-0 {the netlist is built} -body {
    exec make -C $root -s counter
    file exists [file join $root build counter counter.v]
} -result 1

test reset_test-1 {the synthesised netlist: every output known after reset, and working} -body {
    reset_test::run [file join $work real]
} -result {unknown_outputs 0 failures 0}

test reset_test-2 {fb's flip-flop with its reset pin tied off leaves fb unknown} -body {
    set counts [reset_test::run [file join $work fault] \
        [faulty {(\.Q\(fb\),\s*\.RESET_B\()start\)} {\11'b1)}]]
    expr {[dict get $counts unknown_outputs] > 0}
} -result 1

test reset_test-3 {a netlist that does not compile fails} -body {
    reset_test::run [file join $work broken] [faulty {endmodule} {}]
} -returnCodes error -match glob -result {*compile failed*}

test reset_test-4 {the counts of a bench output} -body {
    reset_test::parse [read_case reset_test_counts.txt]
} -result {unknown_outputs 12 failures 3}

test reset_test-5 {a garbled bench output fails} -body {
    reset_test::parse [read_case reset_test_garbled.txt]
} -returnCodes error -match glob -result {*failures is not a count*}

test reset_test-6 {a bench output without failures fails} -body {
    reset_test::parse [read_case reset_test_no_failures.txt]
} -returnCodes error -match glob -result {*no failures line*}

test reset_test-7 {a count printed twice fails} -body {
    reset_test::parse "[read_case reset_test_counts.txt]unknown_outputs = 0\n"
} -returnCodes error -match glob -result {*more than one unknown_outputs line*}

removeDirectory reset_test
cleanupTests
