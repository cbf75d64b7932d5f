package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts buffer_margin.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc table {name names} {
    wave::read_table [file join $::cases $name] $names
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# loop gains 1000 / ((1 + s/10 kHz)(1 + s/p2)): p2 20 MHz gives 65.59 deg, p2 4 MHz gives 35.03 deg
test buffer-1 {margin of a known two-pole loop} -body {
    set run [lindex [buffer::runs [table buffer_ac_wide_then_narrow.txt {re im}]] 0]
    near [buffer::phase_margin $run] 65.59 0.5
} -result 1

test buffer-2 {the worst run is found last} -body {
    near [buffer::worst_margin [table buffer_ac_wide_then_narrow.txt {re im}]] 35.03 0.5
} -result 1

test buffer-3 {the worst run is found first} -body {
    near [buffer::worst_margin [table buffer_ac_narrow_then_wide.txt {re im}]] 35.03 0.5
} -result 1

test buffer-4 {appended runs are split} -body {
    llength [buffer::runs [table buffer_ac_narrow_then_wide.txt {re im}]]
} -result 2

test buffer-5 {a loop gain below 1 everywhere fails} -body {
    buffer::worst_margin [table buffer_ac_low_gain.txt {re im}]
} -returnCodes error -match glob -result {*never falls through 1*}

# a run that never reaches a gain of 1 is skipped for the replica loop, first or last
test buffer-6 {a run below unity is skipped when it comes first} -body {
    near [buffer::worst_margin [table buffer_ac_low_then_narrow.txt {re im}] 1] 35.03 0.5
} -result 1

test buffer-7 {a run below unity is skipped when it comes last} -body {
    near [buffer::worst_margin [table buffer_ac_narrow_then_low.txt {re im}] 1] 35.03 0.5
} -result 1

test buffer-8 {without skipping, a run below unity still fails} -body {
    buffer::worst_margin [table buffer_ac_low_then_narrow.txt {re im}]
} -returnCodes error -match glob -result {*never falls through 1*}

test buffer-9 {only runs below unity leave no margin} -body {
    buffer::worst_margin [table buffer_ac_low_gain.txt {re im}] 1
} -returnCodes error -match glob -result {*no run has a loop gain of 1*}

test buffer-10 {a loop with gain is not below unity} -body {
    buffer::below_unity [lindex [buffer::runs [table buffer_ac_wide_then_narrow.txt {re im}]] 0]
} -result 0

test buffer-11 {the offset is the largest magnitude, whatever its sign} -body {
    buffer::worst_offset [table buffer_dc_offsets.txt {offset}]
} -result 0.0035

test buffer-12 {a missing table fails} -body {
    table no_such_table.txt {re im}
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
