# ============================================================================
# all.tcl   runs every tcltest file of the project
# ============================================================================
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The totals are reset once printed, so they are kept here first.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

tcltest::runAllTests
lassign $::totals passed failed skipped
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
