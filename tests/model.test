# ----------------------------------------------------------------------------------------------
# model.test: block figures to model parameters
# ----------------------------------------------------------------------------------------------
# model_known: at 27 C a DAC of i_dac0 -100 nA and 0.8 nA units, bit 7 0.4 nA high (LSB
#   0.801569 nA, DNL at 127/128 +0.497 LSB, -0.002 at 63/64), balance 2.5 LSB above code 128 (b =
#   130.5), sigma_I 5 LSB: z of code 130 is -0.1, of code 131 +0.1. At -40 C b = 129, sigma 4 LSB;
#   at 85 C b = 132, sigma 6 LSB.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches model_lib.tcl]

proc text_of {case} {
    set channel [open [file join $::cases $case]]
    set text [read $channel]
    close $channel
    return $text
}

proc known {} {
    ::model::read_block_log [text_of model_known.log] {27 -40 85}
}

test model-tag {temperature tags} -body {
    list [::model::tag 27] [::model::tag -40] [::model::tag 85] [::model::tag -40.0]
} -result {27 m40 85 m40}

test model-tag-garbled {a temperature that is no number fails} -body {
    ::model::tag warm
} -returnCodes error -match glob -result {*not a number*}

test model-read-known {every figure at every temperature} -body {
    set blocks [known]
    list [lsort [dict keys $blocks]] [format %.4g [dict get $blocks m40 sigma_i]]
} -result {{27 85 m40} 3.52e-09}

test model-lsb {LSB from the superposed code 255} -body {
    format %.6f [expr {[::model::lsb [dict get [known] 27]] * 1e9}]
} -result 0.801569

test model-dnl {DNL at the carries, sign kept} -body {
    set f [dict get [known] 27]
    list [format %.3f [::model::dnl $f 128]] [format %.3f [::model::dnl $f 64]]
} -result {0.497 -0.002}

test model-balance-code {balance codes at the three temperatures} -body {
    set blocks [known]
    lmap tag {27 m40 85} {format %.3f [::model::balance_code [dict get $blocks $tag]]}
} -result {130.500 129.000 132.000}

test model-z {z below and above the balance} -body {
    set f [dict get [known] 27]
    list [format %.3f [::model::z $f 130]] [format %.3f [::model::z $f 131]]
} -result {-0.100 0.100}

test model-z-cold {z at -40 C of the 27 C code} -body {
    format %.3f [::model::z [dict get [known] m40] 130]
} -result 0.250

test model-params {a parameter file the model reads} -setup {
    set path [makeFile {} model_params.txt]
} -body {
    ::model::write_params [dict get [known] 27] $path
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex [lindex $lines 0] 0] [lindex [lindex $lines end] 0]
} -cleanup {
    removeFile model_params.txt
} -result {11 i_dac0 sigma_i}

foreach {case pattern} {
    model_missing_sigma.log {*no sigma_i at 85 C*}
    model_garbled.log       {*unreadable line*}
    model_nan.log           {*unreadable line*}
    model_unfinished.log    {*did not finish*}
    model_error.log         {*block simulation failed*}
    model_duplicate.log     {*printed twice*}
} {
    test model-bad-$case "$case must fail" -body {
        ::model::read_block_log [text_of $case] {27 -40 85}
    } -returnCodes error -match glob -result $pattern
}

test model-agree-missing {agree without the transistors' flip code fails} -body {
    ::model::read_block_log [text_of model_known.log] {27} 1
} -returnCodes error -match glob -result {*flip code*}

test model-sim-known {Icarus figures} -body {
    set sim [::model::read_sim [text_of model_sim_known.log]]
    list [dict get $sim flip_code] [dict get $sim trim_code] [dict get $sim ones_0] [dict get $sim ones_1]
} -result {130 131 32768 30000}

test model-sim-fatal {a fatal model error fails} -body {
    ::model::read_sim [text_of model_sim_fatal.log]
} -returnCodes error -match glob -result {*logic simulation failed*}

test model-sim-empty {no flip code fails} -body {
    ::model::read_sim [text_of model_sim_empty.log]
} -returnCodes error -match glob -result {*no flip_code*}

cleanupTests
