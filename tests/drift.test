# ----------------------------------------------------------------------------------------------
# drift.test: residuals in noise units of benches/drift.tcl
# ----------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches drift.tcl]

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text - value]} {
        return missing
    }
    return $value
}

proc report_of {case} {
    set dir [file join $::cases $case]
    drift::report [drift::read_drift [file join $dir drift]] [drift::read_noise [file join $dir noise]]
}

proc run_script {case} {
    set dir [file join $::cases $case]
    set code [catch {exec tclsh [file join $::root benches drift.tcl] [file join $dir drift] \
        [file join $dir noise] 2>@1} output]
    return [list $code $output]
}

# ---- known answers ---------------------------------------------------------------------------
# drift_known: LSB 2.0, 2.5, 1.5 nA and sigma 12, 10, 14 nA at 27, -40, 85 C. Draws 1-3 with
#   balance codes (100.2, 101.2, 99.7), (130.6, 130.6, 131.6), (90.4, 89.4, 90.4) at 27, -40, 85:
#   codes 100, 131, 90; z at -40 C -0.3, 0.1, 0.15; drift at -40 C -0.25, 0, 0.25 (spread 0.25,
#   1.0 LSB); at 85 C 0.053571, -0.107143, 0 (spread 0.081832, 0.763763 LSB). The nominal part
#   (126.0, 126.4, 125.8) drifts -0.1 and 0.021429. Balance currents (b - 127.5) LSB at 27 C
#   -54.6, 6.2, -74.2 nA: sigma_mm 41.922 nA, rho 3.494, half range 127.5 x 2.0 / 41.922 = 6.083;
#   at -40 C -65.75, 7.75, -95.25 nA: 53.043 nA, rho 5.304.
# drift_reordered: draws 1 and 3 exchanged: the same worst residuals.
# drift_nine: draws 1-8 alike (z 0.1 at -40 C), draw 9 at -0.3: draw 9 counts for the worst of
#   all draws but not for seeds 1-8.
# The rest must fail: no noise run at 85 C, a garbled number, a missing or repeated figure, a
# log that gave no figure, one draw only, a zero or nan sigma, a folder of no known name, and an
# ngspice error in a log.

test drift-1.1 {normal distribution} -body {
    lmap z {0 1 -1.96 0.385} {format %.5f [drift::phi $z]}
} -result {0.50000 0.84134 0.02500 0.64988}

test drift-1.2 {residual of one draw} -body {
    set values [dict create lsb_na_27 2.0 lsb_na_m40 2.5 lsb_na_85 1.5 bal_code_27 100.2 \
        bal_code_m40 101.2 bal_code_85 99.7]
    set r [drift::residuals $values [dict create 27 12.0 m40 10.0 85 14.0]]
    list [dict get $r c] [format %.5f [dict get $r z_m40]] [format %.5f [dict get $r z_85]] \
        [format %.5f [dict get $r d_85]]
} -result {100 -0.30000 0.03214 0.05357}

test drift-1.4 {balance current's spread, rho and half range} -body {
    set text [report_of drift_known]
    lmap name {sigma_mm_27_na_tt rho_27_tt half_range_27_sigma_mm_tt sigma_mm_m40_na_tt
        rho_m40_tt} {figure $text $name}
} -result {41.922 3.494 6.083 53.043 5.304}

test drift-1.3 {spreads at both ends} -body {
    set text [report_of drift_known]
    lmap name {drift_spread_m40_sigma_tt drift_spread_85_sigma_tt drift_spread_m40_lsb_tt
        drift_spread_85_lsb_tt} {figure $text $name}
} -result {0.2500 0.0818 1.0000 0.7638}

test drift-1.4 {nominal part and LSB over sigma} -body {
    set text [report_of drift_known]
    lmap name {drift_nominal_m40_sigma_tt drift_nominal_85_sigma_tt lsb_over_sigma_m40_tt
        lsb_over_sigma_85_tt} {figure $text $name}
} -result {-0.1000 0.0214 0.2500 0.1071}

# ---- both orders -----------------------------------------------------------------------------

test drift-2.1 {worst residual in the first draw} -body {
    set text [report_of drift_known]
    list [figure $text z_worst_all_m40_tt] [figure $text z_worst_all_85_tt]
} -result {0.3000 0.0643}

test drift-2.2 {worst residual in the last draw} -body {
    set text [report_of drift_reordered]
    list [figure $text z_worst_all_m40_tt] [figure $text z_worst_all_85_tt]
} -result {0.3000 0.0643}

test drift-2.3 {seeds 1-8 against all draws} -body {
    set text [report_of drift_nine]
    lmap name {z_worst_seeds8_m40_tt z_worst_all_m40_tt ones_min_seeds8_m40_tt
        ones_max_seeds8_85_tt} {figure $text $name}
} -result {0.1000 0.3000 53.98 47.44}

# ---- bad inputs ------------------------------------------------------------------------------

foreach {name case pattern} {
    3.1 drift_no_noise_temp   {no noise run}
    3.2 drift_garbled         {not a number}
    3.3 drift_missing_figure  {no figure lsb_na_m40}
    3.4 drift_duplicate       {more than once}
    3.5 drift_no_figure       {gave no figure}
    3.6 drift_one_draw        {fewer than two draws}
    3.7 drift_zero_sigma      {not positive}
    3.8 drift_bad_folder      {not a corner or a sample}
    3.9 drift_nan_noise       {not a number}
    3.10 drift_nothere        {missing folder}
    3.11 drift_ngspice_error  {ngspice failed}
} {
    test drift-$name "fails: $case" -body {
        lassign [run_script $case] code output
        list $code [regexp -- $pattern $output]
    } -result {1 1}
}

cleanupTests
