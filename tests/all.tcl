# Runs every tcltest file in tests/ and exits non-zero on a failure
package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 0 -verbose e {*}$argv

set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
runAllTests
exit [expr {$failed > 0}]
