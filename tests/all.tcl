package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# runAllTests returns normally on failures, so the exit code is set here from
# the counts that the last cleanup saw
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    array set ::totals [array get numTests]
}
runAllTests
puts "$totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
exit [expr {$totals(Failed) > 0 || $totals(Total) == 0}]
