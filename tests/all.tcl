# ----------------------------------------------------------------------------------------------
# all.tcl: runs every tcltest file under tests
# ----------------------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure {*}$argv

# Failures and files that stop with an error both fail the run.
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files under $here"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "all.tcl: [file tail $file] stopped: $message"
        incr ::failed
    }
}
puts "all.tcl: [llength $files] files, $::failed failed"
exit [expr {$::failed > 0}]
