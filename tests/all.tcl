package require tcltest 2
namespace import tcltest::*
# scratch files of the tests go under build, never beside the sources
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tcltest]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv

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
