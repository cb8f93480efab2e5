# ----------------------------------------------------------------------------------------------
# attribution.test: group shares of benches/attribution.tcl
# ----------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches attribution.tcl]

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text - value]} {
        return missing
    }
    return $value
}

proc run_script {args} {
    set script [file join $::root benches attribution.tcl]
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

# ---- known answers ---------------------------------------------------------------------------
# attribution_known: two plants in two part logs. LSB 2.0, 2.5, 1.6 nA at 27, -40, 85 C.
#   xa (4 instances, group ga): delvto a = 3, 5, 2.4 nA (even part 0.5 at 27 and -40 C);
#     w a = -1, -1.25, -2 nA. xb (1 for delvto, 9 for w, group gb): delvto a = 4, 5, 4 nA;
#     w a = 0.2, 0.5, 0.16 nA. Offsets: ga sqrt(6^2 + 2^2) = 6.3246, gb sqrt(4^2 + 0.6^2) =
#     4.0447, sigma_mm 7.5073 nA. Drift: ga 1.0 and 1.5 LSB, gb 0.3 and 0.5 LSB; totals 1.0440
#     and 1.5811 LSB. Against draws of 1.0 and 2.0 LSB the cold end stands, the hot one does not.
# attribution_swapped: the same results in one log, gb listed first: the same figures.
# The rest must fail: a missing sign, a garbled number, a log that gave no figure, a line
# printed twice, unplanted balances that differ between parts, results with no plant line, a
# zero LSB, a missing log, no run folder, no folder, an ngspice error in a log, and a drift log
# without a spread.

test attribution-1.1 {sigma_mm from two parts} -body {
    set text [attribution::report [attribution::read_dir [file join $cases attribution_known]]]
    figure $text attr_sigma_mm_na_tt
} -result 7.5073

test attribution-1.2 {drift at both ends} -body {
    set text [attribution::report [attribution::read_dir [file join $cases attribution_known]]]
    list [figure $text attr_drift_m40_lsb_tt] [figure $text attr_drift_85_lsb_tt]
} -result {1.0440 1.5811}

test attribution-1.3 {group shares} -body {
    set rows [attribution::shares [attribution::read_dir [file join $cases attribution_known]] tt]
    lmap group [attribution::groups $rows] {
        lmap value $group {
            if {[string is double $value]} {format %.4f $value} else {set value}
        }
    }
} -result {{ga 6.3246 1.0000 1.5000} {gb 4.0447 0.3000 0.5000}}

test attribution-1.4 {closure against the draws} -body {
    set data [attribution::read_dir [file join $cases attribution_known]]
    set draws [attribution::read_draws [file join $cases attribution_drift.log]]
    set text [attribution::report $data $draws]
    list [figure $text attr_closure_m40_tt] [figure $text attr_stands_m40_tt] \
        [figure $text attr_closure_85_tt] [figure $text attr_stands_85_tt]
} -result {1.0440 1 0.7906 0}

# ---- both orders -----------------------------------------------------------------------------

test attribution-2.1 {worst group, listed first} -body {
    set groups [attribution::groups [attribution::shares \
        [attribution::read_dir [file join $cases attribution_known]] tt]]
    list [attribution::worst $groups 2] [attribution::worst $groups 3]
} -result {{ga 1.0} {ga 1.5}}

test attribution-2.2 {worst group, listed second} -body {
    set groups [attribution::groups [attribution::shares \
        [attribution::read_dir [file join $cases attribution_swapped]] tt]]
    list [lindex $groups 0 0] [attribution::worst $groups 2] [attribution::worst $groups 3]
} -result {gb {ga 1.0} {ga 1.5}}

test attribution-2.3 {same totals in either order} -body {
    lindex [run_script [file join $cases attribution_swapped]] 1
} -match regexp -result {attr_drift_m40_lsb_tt = 1\.0440\nattr_drift_85_lsb_tt = 1\.5811}

# ---- bad inputs ------------------------------------------------------------------------------

foreach {name case pattern} {
    3.1 attribution_missing_sign     {is missing}
    3.2 attribution_garbled          {not a number}
    3.3 attribution_no_figure        {gave no figure}
    3.4 attribution_duplicate        {printed twice}
    3.5 attribution_nominal_differs  {differs between runs}
    3.6 attribution_orphan           {no plant line}
    3.7 attribution_zero_lsb         {not positive}
    3.8 attribution_missing_log      {missing run log}
    3.9 attribution_empty            {no run folder}
    3.10 attribution_nothere         {missing folder}
    3.13 attribution_ngspice_error   {ngspice failed}
} {
    test attribution-$name "fails: $case" -body {
        lassign [run_script [file join $cases $case]] code output
        list $code [regexp -- $pattern $output]
    } -result {1 1}
}

test attribution-3.11 {fails: drift log without a spread} -body {
    lassign [run_script [file join $cases attribution_known] \
        [file join $cases attribution_drift_none.log]] code output
    list $code [regexp {no drift spread} $output]
} -result {1 1}

test attribution-3.12 {fails: no argument} -body {
    lindex [run_script] 0
} -result 1

cleanupTests
