# Test runner
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose e {*}$argv

# Keep the running totals, which singleproc mode accumulates, for one closing line.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total_passed $numTests(Passed)
    set ::total_failed $numTests(Failed)
}
set ::total_passed 0
set ::total_failed 0
runAllTests
puts "tests: $::total_passed passed, $::total_failed failed"
exit [expr {$::total_failed > 0}]
