# ============================================================================
# all.tcl  runs every test file and prints the totals
# ============================================================================

package require tcltest

file mkdir [file join [pwd] build tests]
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -tmpdir [file join [pwd] build tests] {*}$argv
file mkdir [tcltest::configure -tmpdir]

# totals are cleared once the run ends, so keep them on the way out
proc tcltest::cleanupTestsHook {} {
    set ::passed $tcltest::numTests(Passed)
    set ::failed $tcltest::numTests(Failed)
}
tcltest::runAllTests

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
