#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# flow.tcl: trim_seq through the stock OpenROAD flow and OpenSTA
# ----------------------------------------------------------------------------------------------
# The kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on rtl/trim_seq.sv at 10 MHz, in
# build/flow; then OpenSTA on the routed netlist with its OpenRCX parasitics (extracted layout) at
# the slow and at the fast Liberty corner, each loaded alone, with a 5 % derate. Prints
# setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns and
# route_violations. Exits 1, with no figure, when a step fails or a report is missing or garbled.

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable platform ihp-sg13g2
    variable design trim_seq
    variable corners {slow fast}
}

proc flow::fail {message} {
    return -code error -errorcode {FLOW INPUT} $message
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        fail "missing file: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# "name = number", printed exactly once, finite and below 1e6 in size (OpenSTA's slack of a
# design with no timed path is 1e30)
proc flow::figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        fail "no figure $name"
    }
    if {[llength $found] > 2} {
        fail "$name printed more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value] || abs($value) >= 1e6} {
        fail "$name is not a finite slack: '$value'"
    }
    return [expr {double($value)}]
}

# Detailed-route violations: the router's report, a record of three lines each (violation type,
# sources, box), and the last count of the router's log, which must agree.
proc flow::route_violations {report log} {
    set count 0
    set field 0
    set number 0
    foreach line [split [read_file $report] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        switch $field {
            0 { set ok [regexp {^\s*violation type: \S} $line] }
            1 { set ok [regexp {^\s*srcs:} $line] }
            2 { set ok [regexp {^\s*bbox = \( [-0-9.e]+, [-0-9.e]+ \) - \( [-0-9.e]+, [-0-9.e]+ \) on Layer \S} $line] }
        }
        if {!$ok} {
            fail "$report: line $number is not part of a violation: '[string trim $line]'"
        }
        set field [expr {($field + 1) % 3}]
        if {$field == 0} {
            incr count
        }
    }
    if {$field != 0} {
        fail "$report: the last violation is cut short"
    }

    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.} [read_file $log]]
    if {[llength $counts] == 0} {
        fail "$log: no violation count of the detailed router"
    }
    set last [lindex $counts end]
    if {$last != $count} {
        fail "$report holds $count violations, $log ends with $last"
    }
    return $count
}

# ---- steps ---------------------------------------------------------------------------------

proc flow::need_tools {} {
    foreach tool {make yosys openroad sta} {
        if {[auto_execok $tool] eq ""} {
            fail "the tool '$tool' is not on PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not hold the OpenROAD flow"
    }
}

proc flow::run_flow {work} {
    variable root
    variable platform
    variable design
    set logs [file join $work logs $platform $design base]

    # An outer make's jobserver must not reach the flow's own make.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work CHALBIT_ROOT=$root \
        NUM_CORES=2 [file join $logs 6_report.log]]
    if {[catch {exec {*}$command > [file join $work flow.log] 2>@1}]} {
        fail "the OpenROAD flow failed: see [file join $work flow.log]"
    }
}

proc flow::run_sta {work corner} {
    variable root
    variable platform
    variable design
    set results [file join $work results $platform $design base]
    set libraries [file join $::env(FLOW_HOME) platforms $platform lib]
    set liberty [dict get {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    } $corner]
    set ::env(STA_LIBERTY) [file join $libraries $liberty]
    set ::env(STA_NETLIST) [file join $results 6_final.v]
    set ::env(STA_SPEF) [file join $results 6_final.spef]
    set ::env(STA_SDC) [file join $root flow constraint.sdc]
    foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
        if {![file readable $::env($name)]} {
            fail "missing file: $::env($name)"
        }
    }
    set log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit [file join $root flow sta.tcl] > $log 2>@1}]} {
        fail "OpenSTA failed at $corner: see $log"
    }
    set text [read_file $log]
    return [list [figure $text setup_slack_ns] [figure $text hold_slack_ns]]
}

proc flow::main {} {
    variable root
    variable platform
    variable design
    variable corners
    need_tools
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    run_flow $work

    set figures {}
    foreach corner $corners {
        lassign [run_sta $work $corner] setup hold
        lappend figures setup_slack_${corner}_ns $setup hold_slack_${corner}_ns $hold
    }
    set reports [file join $work reports $platform $design base]
    set logs [file join $work logs $platform $design base]
    lappend figures route_violations \
        [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
