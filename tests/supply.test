# ------------------------------------------------------------------------------------------------
# supply.test: benches/supply_measure.ng on a stand-in supply load
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

# The deck runs four 12 us transients as benches/supply.sp does, each with its own load current,
# and sources the script after each. Currents are held to 1e-4 uA.
proc sm_run {case currents} {
    set stub [file join $ng::root tests cases supply_$case.spice]
    set script [ng::path benches/supply_measure.ng]
    set lines [list "* supply_measure test: $case $currents" ".include $stub" ".control" \
        "set num_threads=1" "let iav = vector(4)" "let sm_k = 0"]
    foreach il $currents {
        lappend lines "alterparam il = ${il}u" "reset" "tran 20n 12u" "source $script" \
            "let sm_k = sm_k + 1"
    }
    lappend lines ".endc" ".end"
    return [ng::run [join $lines \n]]
}

proc sm_figures {currents} {
    set names {iavg_code0_ua iavg_codec_ua iavg_codec1_ua iavg_code255_ua iavg_ua}
    set figs [ng::figures [sm_run load $currents] $names]
    set out {}
    foreach n $names {
        lappend out [format %.4f [dict get $figs $n]]
    }
    return $out
}

test supply-known "a 5 uA load after start-up reads 5 uA at every code" -body {
    sm_figures {5 5 5 5}
} -result {5.0000 5.0000 5.0000 5.0000 5.0000}

test supply-worst-middle "the largest at the flip code plus one" -body {
    sm_figures {3 4 6 5}
} -result {3.0000 4.0000 6.0000 5.0000 6.0000}

test supply-worst-first "the largest at code 0" -body {
    sm_figures {6 4 3 5}
} -result {6.0000 4.0000 3.0000 5.0000 6.0000}

test supply-worst-last "the largest at code 255" -body {
    sm_figures {3 4 5 6}
} -result {3.0000 4.0000 5.0000 6.0000 6.0000}

test supply-missing "no i(vdd) is an ngspice error" -body {
    catch {ng::figures [sm_run missing {5 5 5 5}] {iavg_ua}}
} -result 1

cleanupTests
