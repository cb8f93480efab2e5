# ------------------------------------------------------------------------------------------------
# flow.test: slacks and route violations read by flow/flow.tcl
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow flow.tcl]

proc case_path {name} {
    return [file join $flow::root tests cases $name]
}

test flow-slacks "setup and hold slack, the sign kept" -body {
    set text [flow::read_file [case_path flow_sta_known.log]]
    list [flow::figure $text setup_slack_ns] [flow::figure $text hold_slack_ns]
} -result {75.0481 -0.031}

foreach {name why} {
    flow_sta_inf     "not a finite slack"
    flow_sta_missing "no figure"
    flow_sta_garbled "not a finite slack"
} {
    test $name "case $name fails" -body {
        set text [flow::read_file [case_path $name.log]]
        list [catch {flow::figure $text hold_slack_ns} message] [string match "*$why*" $message]
    } -result {1 1}
}

test flow-route-zero "an empty report after a log that ends at 0" -body {
    flow::route_violations [case_path flow_drc_empty.rpt] [case_path flow_route_zero.log]
} -result 0

test flow-route-three "three violations, the log's last count" -body {
    flow::route_violations [case_path flow_drc_three.rpt] [case_path flow_route_three.log]
} -result 3

test flow-route-rising "the log's last count, not its smallest, must agree" -body {
    list [catch {flow::route_violations [case_path flow_drc_three.rpt] \
                     [case_path flow_route_rising.log]} message] \
        [string match "*ends with 5*" $message]
} -result {1 1}

test flow-route-disagree "an empty report after a log that ends at 3" -body {
    catch {flow::route_violations [case_path flow_drc_empty.rpt] [case_path flow_route_three.log]}
} -result 1

foreach {report log why} {
    flow_drc_cut.rpt     flow_route_three.log "cut short"
    flow_drc_garbled.rpt flow_route_zero.log  "not part of a violation"
    flow_drc_none.rpt    flow_route_zero.log  "missing file"
    flow_drc_empty.rpt   flow_route_none.log  "no violation count"
    flow_drc_empty.rpt   flow_route_gone.log  "missing file"
} {
    test flow-$report-$log "$report with $log fails" -body {
        list [catch {flow::route_violations [case_path $report] [case_path $log]} message] \
            [string match "*$why*" $message]
    } -result {1 1}
}

cleanupTests
