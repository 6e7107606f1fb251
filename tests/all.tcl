package require tcltest
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tcltest]
tcltest::configure -testdir $here -tmpdir [file join $here .. build tcltest] -singleproc 1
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
