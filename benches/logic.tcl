#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# logic.tcl: trim_seq's self-checking bench and reset test in Icarus
# ----------------------------------------------------------------------------------------------
# RTL of trim_seq; the self-checking bench runs it with the real-number model chalbit_model.
# Compiles tb/tb_trim_seq.sv and tb/tb_reset.sv with iverilog -g2012 into $SIGNOFF_DIR (default
# build/logic), runs both in vvp and prints failures and unknown_outputs, after each bench's own
# case lines. Exits 1, with no figure, when a compile or a run fails or a figure is missing.

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable benches {
        failures        {tb_trim_seq {tb/tb_chalbit_pkg.sv model/chalbit_model.sv rtl/trim_seq.sv tb/tb_trim_seq.sv}}
        unknown_outputs {tb_reset    {rtl/trim_seq.sv tb/tb_reset.sv}}
    }
}

proc logic::fail {message} {
    return -code error -errorcode {LOGIC INPUT} $message
}

proc logic::read {path} {
    if {![file readable $path]} {
        fail "missing file: $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# A whole count "name = N" of a run that reached $finish, printed exactly once.
proc logic::count {text name} {
    if {![regexp -line {\$finish called at} $text]} {
        fail "the run did not reach \$finish"
    }
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] == 0} {
        fail "no figure $name"
    }
    if {[llength $found] > 2} {
        fail "$name printed more than once"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        fail "$name is not a count: '$value'"
    }
    return [scan $value %d]
}

# Compile and run one bench in dir; its output.
proc logic::run {dir top sources} {
    variable root
    set image [file join $dir $top.vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$files 2>@1} message]} {
        fail "$top does not compile: $message"
    }
    set log [file join $dir $top.log]
    if {[catch {exec sh -c "cd '$dir' && vvp -n '$image' > '$log' 2>&1"}]} {
        fail "$top failed in vvp: see $log"
    }
    return [read $log]
}

proc logic::main {} {
    variable root
    variable benches
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "the tool '$tool' is not on PATH"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir

    set lines {}
    set figures {}
    foreach {name bench} $benches {
        lassign $bench top sources
        set text [run $dir $top $sources]
        lappend figures $name [count $text $name]
        lappend lines {*}[regexp -all -inline -line {^(?:trim|reset) case \d+: [^=]*$} $text]
    }
    foreach line $lines {
        puts $line
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
