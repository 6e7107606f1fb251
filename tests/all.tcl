package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set ::passed 0
set ::failed 0
tcltest::runAllTests
puts "tcltest: $::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
