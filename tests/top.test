# ------------------------------------------------------------------------------------------------
# top.test: benches/top_measure.ng on a PWL stand-in of bit
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

# The deck runs the top bench's transient over each case of tests/cases/top_*.spice and sources
# the script.
proc tm_run {name} {
    set case [file join $ng::root tests cases top_$name.spice]
    set script [ng::path benches/top_measure.ng]
    return [ng::run "* top_measure test: $name
.include $case
.control
set num_threads=1
tran 10n 46.2u
source $script
.endc
.end"]
}

proc tm_good {name} {
    return [dict get [ng::figures [tm_run $name] {good_cycles iavg16_ua}] good_cycles]
}

test top-good "every release right" -body {
    set figs [ng::figures [tm_run good] {good_cycles iavg16_ua}]
    list [dict get $figs good_cycles] [ng::near [dict get $figs iavg16_ua] 5.0 1e-3]
} -result {16 1}

test top-one-bad "one code 255 release reads 0" -body { tm_good one_bad } -result 15
test top-mid "a mid-rail bit is no good" -body { tm_good mid } -result 15
test top-swapped "every bit inverted" -body { tm_good swapped } -result 0

test top-lines "one line a release, with its bit" -body {
    set out [lindex [tm_run one_bad] 1]
    list [llength [regexp -all -inline -line {^release \d+: } $out]] \
        [regexp -line {^release 5: code 255, bit 0 } $out] [regexp -line {^release 4: code 0, bit 0 } $out]
} -result {16 1 1}

test top-missing "a missing bit node is an ngspice error" -body {
    catch {ng::figures [tm_run missing] {good_cycles}}
} -result 1

cleanupTests
