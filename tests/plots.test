# ----------------------------------------------------------------------------------------------
# plots.test: the figures behind doc/plots.tcl's plots
# ----------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc plots.tcl]

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}f $value}
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    regexp -- $pattern $message
}

# ---- drift runs ------------------------------------------------------------------------------
# drift_known: nominal part at tt (126.0, 126.4, 125.8) at 27, -40, 85 C; draw 1 (100.2, 101.2,
# 99.7). The error and no-figure cases are void in their draw 2 and must be named, not plotted.

test plots-drift-1.1 {a draw's move from 27 C} -body {
    set runs [dict get [plots::drift_runs [file join $cases drift_known drift]] runs]
    rounded [plots::moves [dict get $runs tt samples 1]] 3
} -result {-40.000 1.000 27.000 0.000 85.000 -0.500}

test plots-drift-1.2 {the nominal part's move, cold and hot of opposite sign} -body {
    set runs [dict get [plots::drift_runs [file join $cases drift_known drift]] runs]
    rounded [plots::moves [dict get $runs tt nominal]] 3
} -result {-40.000 0.400 27.000 0.000 85.000 -0.200}

test plots-drift-1.3 {every draw read, none void} -body {
    set data [plots::drift_runs [file join $cases drift_known drift]]
    list [lsort -integer [dict keys [dict get $data runs tt samples]]] [dict get $data void]
} -result {{1 2 3} {}}

test plots-drift-1.4 {a log with an ngspice error is void and named} -body {
    set data [plots::drift_runs [file join $cases drift_ngspice_error drift]]
    list [lsort -integer [dict keys [dict get $data runs tt samples]]] [dict get $data void]
} -result {{1 3} tt_sample_2}

test plots-drift-1.5 {a log that gave no figure is void and named} -body {
    dict get [plots::drift_runs [file join $cases drift_no_figure drift]] void
} -result tt_sample_2

test plots-drift-1.6 {corners in the order tt, slow, fast, then the rest} -body {
    plots::corner_order {fast other tt slow}
} -result {tt slow fast other}

foreach {name case pattern} {
    2.1 drift_garbled        {not a number}
    2.2 drift_missing_figure {no figure lsb_na_m40}
    2.3 drift_bad_folder     {not a corner or a sample}
    2.4 drift_duplicate      {more than once}
    2.5 drift_nothere        {missing folder}
} {
    test plots-drift-$name "fails: $case" -body {
        fails {plots::drift_runs [file join $cases $case drift]} $pattern
    } -result 1
}

# ---- supply table ----------------------------------------------------------------------------

test plots-supply-1.1 {rows of code and current} -body {
    plots::supply_table [file join $cases plots_supply known.txt]
} -result {0.0 7.0 100.0 7.5 255.0 7.2}

test plots-supply-2.1 {fails: three numbers on a line} -body {
    fails {plots::supply_table [file join $cases plots_supply garbled.txt]} {not a line of code}
} -result 1

test plots-supply-2.2 {fails: no table} -body {
    fails {plots::supply_table [file join $cases plots_supply none.txt]} {missing table}
} -result 1

# ---- model parameters ------------------------------------------------------------------------
# a_carry: I_u = 1 nA, i_dac0 -255 nA, bit k 2^(k+1) nA above it, bit 7 1 nA more, i_bal 0,
# sigma_i 2 nA. I(c) = -255 + 2c nA, 1 nA more from code 128; LSB 511/255 = 2.003922 nA; the
# 127/128 step is 3 nA, DNL 0.497065, every other step -0.001957. P(one) at 127 is Phi(-0.5) =
# 30.854 %, at 128 Phi(1) = 84.134 %. b_ideal: no carry error, i_bal 0, sigma_i 4 nA, so that
# 127 and 128 read Phi(-0.25) and Phi(0.25); it also holds a name the model ignores.

proc params {name} {
    plots::read_params [file join $::cases plots_model $name.par]
}

test plots-model-1.1 {transfer by superposition of the bits} -body {
    set currents [plots::transfer [params a_carry]]
    rounded [lmap code {0 1 127 128 255} {expr {[lindex $currents $code] * 1e9}}] 3
} -result {-255.000 -253.000 -1.000 2.000 256.000}

test plots-model-1.2 {LSB and DNL at the carry and beside it} -body {
    lassign [plots::dnl [plots::transfer [params a_carry]]] lsb steps
    list [format %.6f [expr {$lsb * 1e9}]] [rounded [lmap c {126 127 128} {lindex $steps $c}]]
} -result {2.003922 {-0.001957 0.497065 -0.001957}}

test plots-model-1.3 {the worst DNL is the carry's} -body {
    lassign [plots::dnl [plots::transfer [params a_carry]]] lsb steps
    lassign [plots::worst $steps] code value
    list $code [format %.6f $value]
} -result {127 0.497065}

test plots-model-1.4 {P(one) rises with the code, as the model's sign} -body {
    set p [params a_carry]
    set ones [plots::ones $p [plots::transfer $p]]
    rounded [lmap code {0 127 128 255} {lindex $ones $code}] 3
} -result {0.000 30.854 84.134 100.000}

test plots-model-1.5 {an ideal DAC, the balance between two codes} -body {
    set p [params b_ideal]
    set currents [plots::transfer $p]
    lassign [plots::dnl $currents] lsb steps
    set ones [plots::ones $p $currents]
    list [format %.6f [expr {$lsb * 1e9}]] [format %.6f [expr {abs([lindex [plots::worst $steps] 1])}]] \
        [rounded [lmap code {127 128} {lindex $ones $code}] 3]
} -result {2.000000 0.000000 {40.129 59.871}}

test plots-model-1.6 {the flip code is the highest below 50 %} -body {
    set p [params a_carry]
    list [plots::flip [plots::ones $p [plots::transfer $p]]] [plots::flip {10 60 40 70}] \
        [plots::flip {60 70}]
} -result {127 2 -1}

test plots-model-1.8 {the worst of unequal values, in both orders} -body {
    list [plots::worst {0.1 -0.6 0.3}] [plots::worst {0.3 0.6 -0.1}] [plots::worst {-0.6 0.1}]
} -result {{1 -0.6} {1 0.6} {0 -0.6}}

test plots-model-1.7 {every file of the folder, in name order} -body {
    lmap path [plots::param_files [file join $cases plots_model]] {file tail $path}
} -result {a_carry.par b_ideal.par}

foreach {name case pattern} {
    2.1 plots_model_missing {no sigma_i}
    2.2 plots_model_garbled {not a number}
    2.3 plots_model_twice   {given twice}
    2.4 plots_model_sigma   {sigma_i is not positive}
} {
    test plots-model-$name "fails: $case" -body {
        fails {plots::read_params [lindex [plots::param_files [file join $cases $case]] 0]} $pattern
    } -result 1
}

test plots-model-2.5 {fails: a folder with no parameter file} -body {
    fails {plots::param_files [file join $cases plots_model_empty]} {no parameter file}
} -result 1

test plots-model-2.6 {fails: no folder} -body {
    fails {plots::param_files [file join $cases plots_model_nothere]} {missing folder}
} -result 1

test plots-model-2.7 {fails: a DAC whose LSB is not positive} -body {
    set p [params a_carry]
    dict set p i_dac_bit7 -600e-9
    fails {plots::dnl [plots::transfer $p]} {LSB is not positive}
} -result 1

test plots-main-1.1 {fails: an unknown plot} -body {
    set code [catch {exec tclsh [file join $root doc plots.tcl] other x y 2>@1} output]
    list $code [regexp {^plots: usage} $output]
} -result {1 1}

cleanupTests
