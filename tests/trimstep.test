# ------------------------------------------------------------------------------------------------
# trimstep.test: benches/trimstep_measure.ng on hand-written DAC currents
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

# Each case under tests/cases/trimstep_*.ng sets the eight DAC currents, the noise current and the
# two flags; the deck sources it and then the script. Figures are held to 1e-6 of their unit.
proc ts_run {name} {
    set case [file join $ng::root tests cases trimstep_$name.ng]
    set script [ng::path benches/trimstep_measure.ng]
    return [ng::run "* trimstep_measure test: $name
R1 1 0 1k
V1 1 0 1
.control
set num_threads=1
op
source $case
source $script
.endc
.end"]
}

# the named figures of a case, rounded to 1e-6
proc ts_figures {name names} {
    set figs [ng::figures [ts_run $name] $names]
    set out {}
    foreach n $names {
        lappend out [format %.6f [dict get $figs $n]]
    }
    return $out
}

set all {lsb_na step_63_na step_127_na step_191_na step_max_na dnl_worst_lsb step_over_sigma}

test trimstep-known "every step one LSB" -body {
    ts_figures known $all
} -result {2.000000 2.000000 2.000000 2.000000 2.000000 0.000000 0.200000}

test trimstep-reversed "a reversed step counts by its size" -body {
    ts_figures reversed {step_127_na step_max_na dnl_127_lsb dnl_worst_lsb step_over_sigma}
} -result {-3.200000 3.200000 -2.600000 2.600000 0.320000}

test trimstep-worst-first "the largest step at the first carry" -body {
    ts_figures big63 {step_max_na dnl_worst_lsb}
} -result {3.000000 0.500000}

test trimstep-worst-last "the largest step at the last carry" -body {
    ts_figures big191 {step_max_na dnl_worst_lsb}
} -result {3.000000 0.500000}

test trimstep-negative-dnl "the worst DNL by its size, negative here" -body {
    ts_figures mixed {dnl_63_lsb dnl_191_lsb dnl_worst_lsb}
} -result {-0.500000 0.400000 0.500000}

test trimstep-unheld "no step_over_sigma when the metastable point did not hold" -body {
    set figs [ng::figures [ts_run unheld] {dnl_worst_lsb}]
    dict exists $figs step_over_sigma
} -result 0

foreach name {dead short missing} {
    test trimstep-$name "case $name gives no figure" -body {
        set result [ts_run $name]
        list [regexp -line {^\s*(lsb_na|dnl_worst_lsb|step_over_sigma)\s*=} [lindex $result 1]] \
            [catch {ng::figures $result {dnl_worst_lsb}}]
    } -result {0 1}
}

cleanupTests
