# ------------------------------------------------------------------------------
# all.tcl : runs every tcltest file under tests
# ------------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {error}
tcltest::configure {*}$argv

# runAllTests does not set the exit status; its last summary holds the totals
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Skipped Failed} {
        dict set ::totals $key $numTests($key)
    }
}

tcltest::runAllTests
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
exit [expr {[dict get $totals Failed] > 0}]
