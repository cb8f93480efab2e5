#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------------------------
# model.tcl: model and agreement benches from block simulations
# ------------------------------------------------------------------------------------------------
# Usage: tclsh benches/model.tcl model|agree, as a signoff command bench (it reads SIGNOFF_DIR,
# _HEADER, _NETLIST, _VDD, _TEMP and _SEED). One ngspice process simulates the whole core of one
# draw (schematic ref, bias, dac and clkgen; ring and latch from the netlist signoff gives, which
# is their extraction once drawn) at 27, -40 and 85 C and the corner's temperature; Icarus then
# runs trim_seq on chalbit_model with those figures.
#   model  ones_trim_pct, ones_cold_pct, ones_hot_pct (model), the trimmed codes, LSB/sigma_I and
#          the balance code at each temperature, the DNL at the major carries, z at each end
#   agree  model_flip_code, transistor_flip_code and code_error_lsb at 27 C

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_lib.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "model: $name is not set"
    }
    return $::env($name)
}

set mode [lindex $argv 0]
if {$mode ni {model agree}} {
    fail "usage: model.tcl model|agree"
}
set dir     [environment SIGNOFF_DIR]
set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd     [environment SIGNOFF_VDD]
set temp    [environment SIGNOFF_TEMP]
set seed    1
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed $env(SIGNOFF_SEED)
}

# temperatures
if {$mode eq "agree"} {
    set temps {27}
} else {
    set temps {27 -40 85}
    if {[lsearch -exact [lmap t $temps {::model::tag $t}] [::model::tag $temp]] < 0} {
        lappend temps $temp
    }
}

# block simulation
set deck [file join $dir model_run.sp]
set out [open $deck w]
puts $out "* model: whole core of one draw at [join $temps {, }] C"
puts $out ".include $header"
puts $out ".include $netlist"
puts $out ".include [file join $here model_circuit.cir]"
puts $out ".control"
puts $out "set num_threads=1"
puts $out "set vdd_value = $vdd"
puts $out "set model_temps = ( $temps )"
puts $out "set model_root = $root"
puts $out "let model_agree = [expr {$mode eq {agree}}]"
puts $out "source [file join $here model_control.ng]"
puts $out ".endc"
puts $out ".end"
close $out

set log [file join $dir model_block.log]
set messages [file join $dir model_block.err]
if {[catch {exec ngspice -b $deck > $log 2> $messages}]} {
    fail "model: ngspice stopped; see $log"
}
set text ""
foreach path [list $log $messages] {
    set channel [open $path]
    append text [read $channel] \n
    close $channel
}
if {[catch {::model::read_block_log $text $temps [expr {$mode eq {agree}}]} blocks]} {
    fail $blocks
}

# parameter files
foreach t $temps {
    set tag [::model::tag $t]
    set figures($tag) [dict get $blocks $tag]
    set params($tag) [file join $dir params_$tag.txt]
    ::model::write_params $figures($tag) $params($tag)
}

# logic simulation
set vvp [file join $dir model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl trim_seq.sv] \
        [file join $root model chalbit_model.sv] [file join $root model model_tb.sv] 2>@1} message]} {
    if {![file exists $vvp] || [regexp -nocase {error} $message]} {
        fail "model: iverilog failed: $message"
    }
}

proc simulate {vvp arguments} {
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} text]} {
        fail "model: vvp failed: $text"
    }
    if {[catch {::model::read_sim $text} result]} {
        fail $result
    }
    return $result
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {$mode eq "agree"} {
    set sim [simulate $vvp [list +trim=$params(27) +flip_only]]
    set model_code [dict get $sim flip_code]
    set transistor_code [dict get $blocks 27 agree_code]
    figure model_flip_code $model_code
    figure transistor_flip_code $transistor_code
    figure code_error_lsb [expr {abs($model_code - $transistor_code)}]
    exit 0
}

# trim at the corner's temperature, count there
set releases 65536
set here_tag [::model::tag $temp]
set sim [simulate $vvp [list +trim=$params($here_tag) +count0=$params($here_tag) \
    +releases=$releases +seed=$seed]]
foreach name {trim_code ones_0} {
    if {![dict exists $sim $name]} {
        fail "model: the logic simulation printed no $name"
    }
}
figure trim_code [dict get $sim trim_code]
figure ones_trim_pct [expr {100.0 * [dict get $sim ones_0] / $releases}]

# trim at 27 C, count at -40 and 85 C
set sim [simulate $vvp [list +trim=$params(27) +count0=$params(m40) +count1=$params(85) \
    +releases=$releases +seed=[expr {$seed + 1000}]]]
foreach name {trim_code ones_0 ones_1} {
    if {![dict exists $sim $name]} {
        fail "model: the logic simulation printed no $name"
    }
}
set code27 [dict get $sim trim_code]
figure code_27 $code27
figure ones_cold_pct [expr {100.0 * [dict get $sim ones_0] / $releases}]
figure ones_hot_pct [expr {100.0 * [dict get $sim ones_1] / $releases}]

# block figures
figure transient_ops [regexp -all {Transient op started} $text]
foreach t $temps {
    set tag [::model::tag $t]
    set f $figures($tag)
    figure lsb_over_sigma_$tag [expr {[::model::lsb $f] / [dict get $f sigma_i]}]
    figure bal_code_$tag [::model::balance_code $f]
    figure sigma_i_na_$tag [expr {[dict get $f sigma_i] * 1e9}]
    figure lsb_na_$tag [expr {[::model::lsb $f] * 1e9}]
    figure hold_na_$tag [dict get $f hold_na]
    figure vm_spread_mv_$tag [dict get $f vm_spread_mv]
    figure beyond_share_pct_$tag [dict get $f beyond_share_pct]
}
foreach carry {64 128 192} {
    figure dnl_${carry}_lsb [::model::dnl $figures($here_tag) $carry]
}
figure z_cold [::model::z $figures(m40) $code27]
figure z_hot [::model::z $figures(85) $code27]
