# ------------------------------------------------------------------------------------------------
# logic.test: figures read by benches/logic.tcl and benches/sar_residual.tcl
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches sar_residual.tcl]

proc case_text {name} {
    return [logic::read [file join $logic::root tests cases $name.log]]
}

test logic-known "the failure count, not a count of one part" -body {
    logic::count [case_text logic_known] failures
} -result 3

test logic-reset-known "unknown outputs of the reset test" -body {
    logic::count [case_text logic_reset_known] unknown_outputs
} -result 3

foreach {name why} {
    logic_missing    "no figure"
    logic_garbled    "not a count"
    logic_negative   "not a count"
    logic_twice      "more than once"
    logic_unfinished "did not reach"
} {
    test $name "case $name fails" -body {
        list [catch {logic::count [case_text $name] failures} message] \
            [string match "*$why*" $message]
    } -result {1 1}
}

test logic-missing-file "a missing log fails" -body {
    catch {logic::read [file join $logic::root tests cases logic_none.log]}
} -result 1

test sar-totals "two halves added up, in either order" -body {
    set first [case_text sar_residual_first]
    set second [case_text sar_residual_second]
    list [sar::totals [list $first $second]] [sar::totals [list $second $first]]
} -result [lrepeat 2 {trims 2000 outside 10 not_best 500 outside_share_pct 0.50}]

foreach {name why} {
    sar_residual_none "no trim"
    sar_residual_cut  "did not reach"
} {
    test $name "case $name fails" -body {
        list [catch {sar::totals [list [case_text sar_residual_first] [case_text $name]]} message] \
            [string match "*$why*" $message]
    } -result {1 1}
}

test sar-empty "no run fails" -body {
    catch {sar::totals {}}
} -result 1

cleanupTests
