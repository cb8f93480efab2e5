# ------------------------------------------------------------------------------------------------
# decide.test: benches/decide_measure.ng on PWL stand-ins of rel, qa and qb
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

set tol_ns 0.3

# The deck declares the script's outputs as benches/decide.sp does, runs one or two releases
# (0.1 ns step) and sources the script after each. Times are held to 0.3 ns (two steps).
# releases: a list of {ts sgn}, ts "" to keep the case's own
proc dm_run {name releases} {
    set case [file join $ng::root tests cases decide_$name.spice]
    set script [ng::path benches/decide_measure.ng]
    set lines [list "* decide_measure test: $name" ".include $case" ".control" "set num_threads=1"]
    foreach v {hv tset tplus tminus tdec sgn} {
        lappend lines "let $v = 0"
    }
    lappend lines "let hv = 0.6"
    set i 0
    foreach release $releases {
        lassign $release ts sgn
        if {$ts ne ""} {
            lappend lines "alterparam ts = $ts" "reset"
        }
        lappend lines "let sgn = $sgn" "tran 0.1n 600n 0 0.1n" "source $script"
        foreach v {tset tdec} {
            lappend lines "let r_$v = $v*1e9" "echo \"r${i}_$v = \$&r_$v\""
        }
        foreach v {tplus tminus} {
            lappend lines "echo \"r${i}_$v = \$&$v\""
        }
        incr i
    }
    lappend lines ".endc" ".end"
    return [ng::run [join $lines \n]]
}

proc dm_figure {name releases figure} {
    return [dict get [ng::figures [dm_run $name $releases] [list $figure]] $figure]
}

test decide-known "decision at 60 ns: 39.5 ns from the release" -body {
    ng::near [dm_figure param {{"" 1}} r0_tset] 39.5 $tol_ns
} -result 1

test decide-swapped "the other state takes the same time" -body {
    ng::near [dm_figure swapped {{"" -1}} r0_tminus] 39.5 $tol_ns
} -result 1

test decide-glitch "the last entry counts, not the first" -body {
    ng::near [dm_figure glitch {{"" 1}} r0_tset] 212.0 $tol_ns
} -result 1

test decide-unsettled "an undecided ring reads 1000 ns" -body {
    dm_figure unsettled {{"" 1}} r0_tset
} -result 1000

foreach {first second} {60n 150n 150n 60n} {
    test decide-larger-$first-$second "the larger of plus and minus one LSB, $first first" -body {
        set figs [ng::figures [dm_run param [list [list $first 1] [list $second -1]]] {r1_tdec}]
        set want [dict create 60n 39.5 150n 129.5]
        list [ng::near [dict get $figs r1_tplus] [dict get $want $first] $tol_ns] \
            [ng::near [dict get $figs r1_tminus] [dict get $want $second] $tol_ns] \
            [ng::near [dict get $figs r1_tdec] 129.5 $tol_ns]
    } -result {1 1 1}
}

test decide-missing "a missing qb is an ngspice error" -body {
    set result [dm_run missing {{"" 1}}]
    catch {ng::figures $result {r0_tset}}
} -result 1

cleanupTests
