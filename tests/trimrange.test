# ------------------------------------------------------------------------------------------------
# trimrange.test: benches/trimrange_measure.ng on PWL stand-ins of qa and qb
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

# The deck declares the script's outputs as benches/trimrange.sp does, runs the release at code 0
# (sel = 0) and at code 255 (sel = 1), and sources the script after each.
proc tr_run {name} {
    set case [file join $ng::root tests cases trimrange_$name.spice]
    set script [ng::path benches/trimrange_measure.ng]
    return [ng::run "* trimrange_measure test: $name
.include $case
.control
set num_threads=1
let dq0 = 0
let dq255 = 0
let flipped = 0
let tr_half = 0.6
let tr_k = 0
tran 1n 120n
source $script
alterparam sel = 1
reset
let tr_k = 1
tran 1n 120n
source $script
echo \"flipped = \$&flipped\"
.endc
.end"]
}

proc tr_figures {name} {
    set figs [ng::figures [tr_run $name] {dq0_mv dq255_mv flipped}]
    return [list [format %.1f [dict get $figs dq0_mv]] [format %.1f [dict get $figs dq255_mv]] \
        [expr {int([dict get $figs flipped])}]]
}

test trimrange-flip "codes 0 and 255 decide apart" -body { tr_figures flip } -result {-1200.0 1200.0 1}
test trimrange-flip-reversed "the other order of states flips too" -body {
    tr_figures flip_reversed
} -result {1200.0 -1200.0 1}
test trimrange-same "both codes decide 1" -body { tr_figures same } -result {1200.0 1000.0 0}
test trimrange-undecided0 "an undecided code 0 is no decision" -body {
    tr_figures undecided0
} -result {-500.0 1200.0 0}
test trimrange-undecided255 "an undecided code 255 is no decision" -body {
    tr_figures undecided255
} -result {-1200.0 500.0 0}
test trimrange-missing "a missing qb is an ngspice error" -body {
    catch {ng::figures [tr_run missing] {flipped}}
} -result 1

cleanupTests
