# ------------------------------------------------------------------------------------------------
# release.test: benches/release_measure.ng on PWL stand-ins of the ring
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

set tol_ns 0.3
set outputs {m_ok m_trel m_dvend m_unsettled m_tset m_tworst m_nedge m_nall m_tlast}

# Every node the script reads is a PWL source in tests/cases/release_*.spice, whose header gives
# the answer. The deck declares the script's outputs as the wave and settle benches do, runs one
# or two releases (0.1 ns step) and sources the script after each. Times are held to 0.3 ns.
# releases: a list of values of the parameter ts, "" to keep the case's own
proc rm_run {name {releases {""}}} {
    set case [ng::path tests/cases/release_$name.spice]
    set script [ng::path benches/release_measure.ng]
    set lines [list "* release_measure test: $name" ".include $case" ".control" \
        "set num_threads=1" "let hv = 0.6"]
    foreach v $::outputs {
        lappend lines "let $v = -1"
    }
    lappend lines "let m_tworst = 0"
    set i 0
    foreach ts $releases {
        if {$ts ne ""} {
            lappend lines "alterparam ts = $ts" "reset"
        }
        lappend lines "tran 0.1n 600n 0 0.1n" "source $script"
        foreach v $::outputs {
            lappend lines "echo \"r${i}_$v = \$&$v\""
        }
        incr i
    }
    lappend lines ".endc" ".end"
    return [ng::run [join $lines \n]]
}

# Each release's outputs, from a clean run: any error in the output fails, and so does an output
# printed other than once.
proc rm_outputs {result {count 1}} {
    set text [lindex $result 1]
    if {[regexp -nocase -line {^.*\yerror\y.*$} $text line]} {
        error "ngspice reported an error: $line"
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach v $::outputs {
            lappend names r${i}_$v
            set printed [llength [regexp -all -line -inline "^r${i}_$v = \\S+$" $text]]
            if {$printed != 1} {
                error "r${i}_$v printed $printed times"
            }
        }
    }
    return [ng::figures $result $names]
}

proc ns {value} {
    expr {$value * 1e9}
}

test release-settled "a ring that settles at once" -body {
    set v [rm_outputs [rm_run settled]]
    list [dict get $v r0_m_ok] [ng::near [ns [dict get $v r0_m_trel]] 20.5 $tol_ns] \
        [ng::near [ns [dict get $v r0_m_tset]] 39.5 $tol_ns] \
        [ng::near [ns [dict get $v r0_m_tworst]] 39.5 $tol_ns] [dict get $v r0_m_unsettled] \
        [ng::near [dict get $v r0_m_dvend] 1.2 1e-6] [dict get $v r0_m_nall] \
        [dict get $v r0_m_nedge] [ng::near [ns [dict get $v r0_m_tlast]] 29.5 $tol_ns]
} -result {1 1 1 1 0 1 4 0 1}

test release-swapped "the other state keeps its sign" -body {
    set v [rm_outputs [rm_run swapped]]
    list [dict get $v r0_m_ok] [ng::near [ns [dict get $v r0_m_tset]] 39.5 $tol_ns] \
        [ng::near [dict get $v r0_m_dvend] -1.2 1e-6] [dict get $v r0_m_unsettled] \
        [dict get $v r0_m_nall] [dict get $v r0_m_nedge]
} -result {1 1 1 0 4 0}

test release-wave "edges after 300 ns are counted" -body {
    set v [rm_outputs [rm_run wave]]
    list [dict get $v r0_m_nedge] [dict get $v r0_m_nall] \
        [ng::near [ns [dict get $v r0_m_tlast]] 529.5 $tol_ns] \
        [ng::near [ns [dict get $v r0_m_tset]] 39.5 $tol_ns]
} -result {4 8 1 1}

test release-early "edges before 300 ns are not in the late count" -body {
    set v [rm_outputs [rm_run early]]
    list [dict get $v r0_m_nedge] [dict get $v r0_m_nall] \
        [ng::near [ns [dict get $v r0_m_tlast]] 129.5 $tol_ns]
} -result {0 6 1}

test release-glitch "the decision time is the last entry, not the first" -body {
    set v [rm_outputs [rm_run glitch]]
    list [ng::near [ns [dict get $v r0_m_tset]] 212.0 $tol_ns] [dict get $v r0_m_unsettled] \
        [dict get $v r0_m_nall]
} -result {1 0 4}

test release-unsettled "an unsettled ring reads 10000 ns" -body {
    set v [rm_outputs [rm_run unsettled]]
    list [dict get $v r0_m_ok] [dict get $v r0_m_unsettled] \
        [ng::near [ns [dict get $v r0_m_tset]] 10000.0 1e-6] \
        [ng::near [dict get $v r0_m_dvend] 0.0 1e-6] [dict get $v r0_m_nall] \
        [dict get $v r0_m_nedge] [ng::near [dict get $v r0_m_tlast] 0.0 1e-12]
} -result {1 1 1 1 0 0 1}

test release-norel "no release is not ok" -body {
    dict get [rm_outputs [rm_run norel]] r0_m_ok
} -result 0

test release-missing "a missing node is an ngspice error" -body {
    regexp -nocase {\yerror\y} [lindex [rm_run missing] 1]
} -result 1

foreach {first second} {60n 150n 150n 60n} {
    test release-worst-$first-$second "the worse of two releases, $first first" -body {
        set v [rm_outputs [rm_run param [list $first $second]] 2]
        set want [dict create 60n 39.5 150n 129.5]
        list [ng::near [ns [dict get $v r0_m_tset]] [dict get $want $first] $tol_ns] \
            [ng::near [ns [dict get $v r1_m_tset]] [dict get $want $second] $tol_ns] \
            [ng::near [ns [dict get $v r1_m_tworst]] 129.5 $tol_ns]
    } -result {1 1 1}
}

cleanupTests
