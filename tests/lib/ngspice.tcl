# ------------------------------------------------------------------------------------------------
# ngspice.tcl: run a deck in ngspice and read its figures
# ------------------------------------------------------------------------------------------------

namespace eval ng {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# A fresh folder under /tmp for one run
proc ng::workdir {} {
    return [exec mktemp -d /tmp/chalbit_test.XXXXXX]
}

# Write the deck, run ngspice in batch mode on one thread; return {exit_code output}
proc ng::run {deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set dir [workdir]
    set f [open [file join $dir run.sp] w]
    puts $f $deck
    close $f
    set code [catch {exec sh -c "cd '$dir' && ngspice -b run.sp 2>&1"} out options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code 1
        }
    }
    file delete -force $dir
    return [list $code $out]
}

# The "name = number" lines of a clean run. A non-zero exit, an error line, a failed measure or an
# unparsed value is an error, and so is a missing name from the list `need`.
proc ng::figures {result {need {}}} {
    lassign $result code out
    set problems {}
    if {$code != 0} {
        lappend problems "ngspice exit code $code"
    }
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*error\y|failed!|no such vector|^\s*fatal} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figs $name $value
            } else {
                lappend problems "unparsed: [string trim $line]"
            }
        }
    }
    foreach name $need {
        if {![dict exists $figs $name]} {
            lappend problems "no $name value"
        }
    }
    if {[llength $problems]} {
        error "run failed: [join $problems {; }]"
    }
    return $figs
}

# A file of the project, which must exist
proc ng::path {relative} {
    variable root
    set p [file join $root $relative]
    if {![file exists $p]} {
        error "missing $p"
    }
    return $p
}

# |a - b| <= tol
proc ng::near {a b tol} {
    return [expr {abs($a - $b) <= $tol}]
}
