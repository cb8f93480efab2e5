#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# sar_residual.tcl: share of trims outside 45-55 % across one LSB
# ----------------------------------------------------------------------------------------------
# Usage: tclsh benches/sar_residual.tcl [DIR]   (default build/sar_residual)
# RTL of trim_seq, bits drawn with the model's exact P(one) (tb/tb_sar_residual.sv), balance steps
# 0-9 and 10-19 in two vvp processes. Prints each step's line, then trims, outside, not_best and
# outside_share_pct. Exits 1, with no figure, when a compile or a run fails or a figure is missing.

source [file join [file dirname [info script]] logic.tcl]

namespace eval sar {
    variable halves {{0 9} {10 19}}
    variable sources {tb/tb_chalbit_pkg.sv model/chalbit_model.sv rtl/trim_seq.sv tb/tb_sar_residual.sv}
}

# Counts of the runs added up, each run with trims of its own; the share outside in percent.
proc sar::totals {texts} {
    if {[llength $texts] == 0} {
        logic::fail "no run to add up"
    }
    set sums {trims 0 outside 0 not_best 0}
    foreach text $texts {
        foreach name {trims outside not_best} {
            dict set counts $name [logic::count $text $name]
            dict incr sums $name [dict get $counts $name]
        }
        if {[dict get $counts trims] == 0} {
            logic::fail "a run counted no trim"
        }
    }
    dict set sums outside_share_pct \
        [format %.2f [expr {100.0 * [dict get $sums outside] / [dict get $sums trims]}]]
    return $sums
}

proc sar::main {dir} {
    variable halves
    variable sources
    file mkdir $dir
    set dir [file normalize $dir]
    set image [file join $dir tb_sar_residual.vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $logic::root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$files 2>@1} message]} {
        logic::fail "tb_sar_residual does not compile: $message"
    }

    set jobs {}
    foreach half $halves {
        lassign $half first last
        file delete -force [file join $dir half_$first.log] [file join $dir half_$first.rc]
        lappend jobs "(vvp -n '$image' +first=$first +last=$last > half_$first.log 2>&1; echo \$? > half_$first.rc) &"
    }
    exec sh -c "cd '$dir' || exit 1; [join $jobs { }] wait"

    set texts {}
    foreach half $halves {
        set first [lindex $half 0]
        set rc [file join $dir half_$first.rc]
        if {![file readable $rc] || [string trim [logic::read $rc]] ne "0"} {
            logic::fail "vvp failed on steps from $first: see [file join $dir half_$first.log]"
        }
        lappend texts [logic::read [file join $dir half_$first.log]]
    }
    set sums [totals $texts]
    foreach text $texts {
        foreach line [regexp -all -inline -line {^sar step \d+: [^=]*$} $text] {
            puts $line
        }
    }
    dict for {name value} $sums {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set dir [expr {[llength $::argv] > 0 ? [lindex $::argv 0] : [file join $logic::root build sar_residual]}]
    if {[catch {sar::main $dir} message]} {
        puts stderr "sar_residual: $message"
        exit 1
    }
}
