# ------------------------------------------------------------------------------------------------
# startup_t90.test: benches/t90_measure.ng on stand-in ref and bias cells
# ------------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib ngspice.tcl]

set tol_us 0.05
set rel_end 1e-3

# Each case under tests/cases/startup_*.spice replaces ref and bias by PWL currents with known
# 90 % crossings; the deck wires them to the benches' ammeters over resistor loads, runs the
# benches' transient and sources the script. Times are held to 0.05 us and end values to 0.1 %.
proc t90_deck {stub} {
    set script [ng::path benches/t90_measure.ng]
    return "* t90_measure test: [file tail $stub]
.include $stub
Vdd vdd 0 PWL(0 0 10u 1.2)
Xref vdd 0 pb pc ref
Xbias vdd 0 pb pc ibn ibp idac bias
Vibn ibn ibn_r 0
Rln ibn_r 0 1k
Vibp ibp_r ibp 0
Rlp vdd ibp_r 1k
Vidac idac_d idac 0
Rld vdd idac_d 1k
.control
set num_threads=1
tran 20n 100u uic
source $script
.endc
.end"
}

proc t90_case {name} {
    set stub [ng::path tests/cases/startup_$name.spice]
    return [ng::figures [ng::run [t90_deck $stub]] {t90_us}]
}

# the limit of the row on startup.t90_us in the locked limits
proc t90_limit {} {
    set f [open [ng::path signoff/chalbit.limits.toml]]
    set text [read $f]
    close $f
    if {![regexp {figure = "startup\.t90_us"\s*\nmax = ([0-9.]+)} $text -> limit]} {
        error "no startup.t90_us row with a max"
    }
    return $limit
}

# known crossings
# name: crossing times (us) of ref, ibn, idac; end values (uA); expected t90_us
set live {
    live        {{11.0 8.2 5.5}  {1.0 1.0 0.25} 11.0}
    idac_latest {{9.1 11.0 13.0} {1.0 1.0 0.25} 13.0}
    ibn_latest  {{8.2 14.0 11.0} {1.0 1.0 0.25} 14.0}
    late        {{25.0 8.2 5.5}  {1.0 1.0 0.25} 25.0}
    dip_ref     {{15.0 8.2 5.5}  {1.0 1.0 0.25} 15.0}
    dip_ibn     {{8.2 15.0 5.5}  {1.0 1.0 0.25} 15.0}
    dip_idac    {{8.2 8.2 15.0}  {1.0 1.0 0.25} 15.0}
    weak        {{11.0 8.2 5.5}  {0.6 0.6 0.15} 11.0}
    creep       {{65.0 8.2 5.5}  {1.0 1.0 0.25} 65.0}
    from_above  {{11.0 8.2 0.0}  {1.0 1.0 0.25} 11.0}
}
dict for {name expect} $live {
    lassign $expect times ends t90
    test t90-known-$name "crossings and t90_us of case $name" -body {
        set figs [t90_case $name]
        set bad {}
        foreach sig {ref ibn idac} t $times e $ends {
            if {![ng::near [dict get $figs t_${sig}_us] $t $tol_us]} {
                lappend bad "t_${sig}_us [dict get $figs t_${sig}_us] != $t"
            }
            if {![ng::near [dict get $figs ${sig}_end_ua] $e [expr {$e * $rel_end}]]} {
                lappend bad "${sig}_end_ua [dict get $figs ${sig}_end_ua] != $e"
            }
        }
        if {![ng::near [dict get $figs t90_us] $t90 $tol_us]} {
            lappend bad "t90_us [dict get $figs t90_us] != $t90"
        }
        set bad
    } -result {}
}

test t90-late-fails-limit "a 25 us start-up is over the locked limit" -body {
    expr {[dict get [t90_case late] t90_us] > [t90_limit]}
} -result 1

# dead: 2 pA everywhere; one of the three at 0.4 of typical; the ref ammeter turned round
foreach name {dead dead_ref dead_ibn dead_idac reversed_vm1} {
    test t90-dead-$name "case $name prints 1000" -body {
        dict get [t90_case $name] t90_us
    } -result 1000
}

test t90-missing-ammeter "a ref stand-in without Vm1 fails and prints no t90_us" -body {
    set result [ng::run [t90_deck [ng::path tests/cases/startup_no_vm1.spice]]]
    set printed [regexp -line {^\s*t90_us\s*=\s*\S} [lindex $result 1]]
    set refused [catch {ng::figures $result {t90_us}}]
    list $printed $refused
} -result {0 1}

test t90-missing-include "an absent stand-in file fails" -body {
    set stub [file join $ng::root tests cases startup_absent.spice]
    set result [ng::run [t90_deck $stub]]
    list [file exists $stub] [catch {ng::figures $result {t90_us}}]
} -result {0 1}

cleanupTests
