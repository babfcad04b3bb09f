# Runs every tcltest file in this folder; exits non-zero on any failure
package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::failed 1
    }
}
runAllTests
if {$failed} {
    puts stderr "tcltest: failures"
    exit 1
}
