# ----------------------------------------------------------------------------------------------
# rho.test: sigma_mm, rho and full scale of benches/rho.tcl
# ----------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches rho.tcl]

# exit code, standard output and standard error of one run
proc rho_run {case {noise ""} args} {
    if {$noise eq ""} {
        set noise $case
    }
    set command [list tclsh $::script --balance [file join $::cases $case balance] \
        --noise [file join $::cases $noise noise] {*}$args]
    set errors [makeFile {} rho.err]
    set code [catch {exec {*}$command 2>$errors} output]
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    if {$code} {
        set output ""
    }
    return [list $code $output $message]
}

proc rho_figures {args} {
    lassign [rho_run {*}$args] code output message
    if {$code} {
        error "rho.tcl failed: $message"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed output line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# names whose value lies more than 1e-5 relative from the expected one
proc rho_misses {figures expected} {
    set misses {}
    dict for {name want} $expected {
        set have [dict get $figures $name]
        if {abs($have - $want) > 1e-5 * abs($want)} {
            lappend misses "$name $have != $want"
        }
    }
    return $misses
}

# ---- known answers ---------------------------------------------------------------------------
# rho_known: ibal_na 2 + (-10, -5, 0, 5, 10) nA, sigma_i_na 2 nA. The sample deviation is
#   sqrt(250/4) = 7.90569 nA (the population one 7.07107); the mean lies above zero, so code
#   255's end is the nearer one.
# rho_wide: ibal_na -5 + (-40, 0, 40, 20, -20) nA, sigma_i_na 6 nA: sigma_mm 31.6228 nA, rho
#   5.27046; the mean lies below zero, so code 0's end is the nearer one, at 3.8896 sigma_mm, and
#   full scale does not cover +-4 sigma_mm.
# Figures are held to 1e-5 relative. The rest must fail with an error and print nothing.

test rho-1.1 {sample deviation, rho and full scale} -body {
    set figures [rho_figures rho_known "" --samples 5]
    rho_misses $figures [dict create samples 5 ibal_mean_na 2.0 sigma_mm_na 7.905694 \
        sigma_noise_na 2.0 rho 3.952847 lsb_dac_na 2.0 noise_over_lsb_dac 1.0 \
        lsb_max_na [expr {2.0 / 6}] fs_na 85.0 fs_low_sigma [expr {(128 / 3.0 + 2) / 7.905694}] \
        fs_high_sigma [expr {(127 / 3.0 - 2) / 7.905694}] fs_covers_4sigma 1]
} -result {}

test rho-1.2 {the nearer end below: full scale short of 4 sigma_mm} -body {
    set figures [rho_figures rho_wide]
    rho_misses $figures [dict create ibal_mean_na -5.0 sigma_mm_na 31.62278 rho 5.270463 \
        lsb_max_na 1.0 fs_na 255.0 fs_low_sigma [expr {123 / 31.62278}] \
        fs_high_sigma [expr {132 / 31.62278}]]
} -result {}

test rho-1.3 {full scale not covered reads 0} -body {
    dict get [rho_figures rho_wide] fs_covers_4sigma
} -result 0

test rho-1.4 {every figure once, in order} -body {
    dict keys [rho_figures rho_known]
} -result {samples ibal_mean_na sigma_mm_na sigma_noise_na rho lsb_dac_na noise_over_lsb_dac lsb_max_na fs_na fs_low_sigma fs_high_sigma fs_covers_4sigma}

# ---- bad inputs ------------------------------------------------------------------------------

foreach {name case noise options pattern} {
    2.1  rho_garbled        rho_known          {}            {not a number}
    2.2  rho_missing_figure rho_known          {}            {no ibal_na line}
    2.3  rho_no_figure      rho_known          {}            {gave no figure}
    2.4  rho_duplicate      rho_known          {}            {more than once}
    2.5  rho_missing_log    rho_known          {}            {missing run log}
    2.6  rho_gap            rho_known          {}            {not numbered 1..N}
    2.7  rho_one_sample     rho_known          {}            {at least 2}
    2.8  rho_same           rho_known          {}            {does not act}
    2.9  rho_bad_lsb        rho_known          {}            {lsb_na is not positive}
    2.10 rho_known          rho_known          {--samples 20} {20 expected}
    2.11 rho_does_not_exist rho_known          {}            {missing folder}
    2.12 rho_known          rho_noise_missing  {}            {no sigma_i_na line}
    2.13 rho_known          rho_noise_garbled  {}            {not a number}
    2.14 rho_known          rho_noise_nan      {}            {not finite}
    2.15 rho_known          rho_noise_zero     {}            {sigma_noise is not positive}
    2.16 rho_known          rho_does_not_exist {}            {missing run log}
    2.17 rho_known          rho_known          {--corner slow} {no samples of slow}
} {
    test rho-$name "fails: $case, $noise $options" -body {
        lassign [rho_run $case $noise {*}$options] code output message
        list $code $output [regexp "^rho: ERROR .*$pattern" $message]
    } -result {1 {} 1}
}

test rho-2.18 {fails: no arguments} -body {
    lindex [list [catch {exec tclsh $script 2>@1} output] $output] 0
} -result 1

cleanupTests
