# ------------------------------------------------------------------------------------------------
# model_lib.tcl: block figures to model parameters
# ------------------------------------------------------------------------------------------------

namespace eval ::model {
    variable block_names {
        iref_ramp_ua iref_op_ua i_dac0 i_dac_bit0 i_dac_bit1 i_dac_bit2 i_dac_bit3 i_dac_bit4
        i_dac_bit5 i_dac_bit6 i_dac_bit7 lsb ix_bal i_bal hold_na vm_spread_mv f_corner_mhz
        beyond_share_pct sigma_i
    }
    variable param_names {
        i_dac0 i_dac_bit0 i_dac_bit1 i_dac_bit2 i_dac_bit3 i_dac_bit4 i_dac_bit5 i_dac_bit6
        i_dac_bit7 i_bal sigma_i
    }
}

# temperature tag of the log lines
proc ::model::tag {temp} {
    if {![string is double -strict $temp]} {
        error "model: temperature '$temp' is not a number"
    }
    set t [expr {round($temp)}]
    if {$t < 0} {
        return "m[expr {-$t}]"
    }
    return $t
}

# ngspice log: {tag {name value ...} ...}, and the transistors' flip code when asked
proc ::model::read_block_log {text temps {agree 0}} {
    variable block_names
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|^model: ERROR} $line]} {
            error "model: the block simulation failed: [string trim $line]"
        }
    }
    if {![regexp -line {^model_transients = (\S+)$} $text -> transients]} {
        error "model: the block simulation did not finish (no model_transients line)"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![string match model_* $line] || [string match model_transients* $line]} {
            continue
        }
        if {![regexp {^model_(\S+) (\w+) = (\S+)$} $line -> tag name value]
            || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model: unreadable line '$line'"
        }
        if {[dict exists $result $tag $name]} {
            error "model: $name printed twice at $tag"
        }
        dict set result $tag $name $value
    }
    foreach temp $temps {
        set tag [tag $temp]
        foreach name $block_names {
            if {![dict exists $result $tag $name]} {
                error "model: no $name at $temp C"
            }
        }
    }
    if {$agree && ![dict exists $result 27 agree_code]} {
        error "model: no transistors' flip code"
    }
    return $result
}

# I_dac by superposition of the nine currents
proc ::model::i_dac {figures code} {
    set sum [dict get $figures i_dac0]
    for {set k 0} {$k < 8} {incr k} {
        if {($code >> $k) & 1} {
            set sum [expr {$sum + [dict get $figures i_dac_bit$k] - [dict get $figures i_dac0]}]
        }
    }
    return $sum
}

proc ::model::lsb {figures} {
    set lsb [expr {([i_dac $figures 255] - [i_dac $figures 0]) / 255.0}]
    if {$lsb <= 0} {
        error "model: the DAC's LSB is not positive"
    }
    return $lsb
}

# step at a carry less one LSB, in LSB
proc ::model::dnl {figures carry} {
    expr {([i_dac $figures $carry] - [i_dac $figures [expr {$carry - 1}]]) / [lsb $figures] - 1.0}
}

# continuous balance code b(T) on the straight line through code 128
proc ::model::balance_code {figures} {
    expr {128.0 + ([dict get $figures i_bal] - [i_dac $figures 128]) / [lsb $figures]}
}

# residual of a code in noise units
proc ::model::z {figures code} {
    set sigma [dict get $figures sigma_i]
    if {$sigma <= 0} {
        error "model: sigma_i is not positive"
    }
    expr {($code - [balance_code $figures]) * [lsb $figures] / $sigma}
}

proc ::model::write_params {figures path} {
    variable param_names
    set out [open $path w]
    foreach name $param_names {
        puts $out [format "%-11s %.10g" $name [dict get $figures $name]]
    }
    close $out
}

# Icarus output: trim_code, flip_code, trim_releases and ones_K
proc ::model::read_sim {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(trim_code|flip_code|trim_releases|ones_\d) = (-?\d+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {FATAL|ERROR|Error} $line]} {
            error "model: the logic simulation failed: [string trim $line]"
        }
    }
    if {![dict exists $result flip_code]} {
        error "model: the logic simulation printed no flip_code"
    }
    return $result
}
