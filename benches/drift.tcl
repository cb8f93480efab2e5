#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# drift.tcl: trimmed residuals at both ends in noise units
# ----------------------------------------------------------------------------------------------
# Usage: tclsh benches/drift.tcl DRIFTDIR NOISEDIR

namespace eval drift {
    variable ends {m40 85}
}

proc drift::fail {message} {
    return -code error -errorcode {DRIFT INPUT} $message
}

# Standard normal distribution (Abramowitz and Stegun 7.1.26, error below 1.5e-7).
proc drift::phi {z} {
    set x [expr {abs($z) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    set erf [expr {1.0 - $poly * exp(-$x * $x)}]
    return [expr {$z >= 0 ? 0.5 * (1.0 + $erf) : 0.5 * (1.0 - $erf)}]
}

# Figures "name = value" of a run log, each printed once.
proc drift::figures {log names} {
    if {![file readable $log]} {
        fail "missing run log: $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[string first "no figure printed" $text] >= 0} {
        fail "$log: the bench gave no figure"
    }
    if {[regexp -line {^(Error|ERROR)\y.*$|^.*(Timestep too small|simulation\(s\) aborted).*$} $text line]} {
        fail "$log: ngspice failed: [string trim $line]"
    }
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            fail "$log: no figure $name"
        }
        if {[llength $found] > 2} {
            fail "$log: $name printed more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            fail "$log: $name is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc drift::folders {dir} {
    if {![file isdirectory $dir]} {
        fail "missing folder: $dir"
    }
    set found [lsort [glob -nocomplain -type d -directory $dir *]]
    if {[llength $found] == 0} {
        fail "no run folder under $dir"
    }
    return $found
}

# {corner {temp sigma_na}} from the noise bench's folders.
proc drift::read_noise {dir} {
    set noise [dict create]
    foreach folder [folders $dir] {
        regexp {^([^_]+)} [file tail $folder] - corner
        set values [figures [file join $folder run.log] {temp_c sigma_i_na}]
        set temp [expr {round([dict get $values temp_c])}]
        set end [expr {$temp == -40 ? "m40" : $temp}]
        set sigma [dict get $values sigma_i_na]
        if {$sigma <= 0} {
            fail "$folder: sigma_i_na is not positive"
        }
        if {[dict exists $noise $corner $end]} {
            fail "$folder: a second noise run at $corner, $temp C"
        }
        dict set noise $corner $end $sigma
    }
    return $noise
}

# {corner {nominal {...} samples {N {...}}}} from the drift bench's folders.
proc drift::read_drift {dir} {
    set names {lsb_na_27 lsb_na_m40 lsb_na_85 bal_code_27 bal_code_m40 bal_code_85}
    set data [dict create]
    foreach folder [folders $dir] {
        set name [file tail $folder]
        set values [figures [file join $folder run.log] $names]
        foreach end {27 m40 85} {
            if {[dict get $values lsb_na_$end] <= 0} {
                fail "$folder: lsb_na_$end is not positive"
            }
        }
        if {[regexp {^([^_]+)_sample_(\d+)$} $name - corner sample]} {
            dict set data $corner samples [scan $sample %d] $values
        } elseif {[regexp {^([^_]+)$} $name - corner]} {
            dict set data $corner nominal $values
        } else {
            fail "$folder: not a corner or a sample folder"
        }
    }
    return $data
}

proc drift::stats {values} {
    set n [llength $values]
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value / $n}]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($n - 1))}]]
}

# One draw: c, z at 27, m40, 85 and the drift part at m40 and 85 (noise units and codes).
proc drift::residuals {values sigma} {
    set b27 [dict get $values bal_code_27]
    set c [expr {round($b27)}]
    set c [expr {$c < 0 ? 0 : ($c > 255 ? 255 : $c)}]
    set out [dict create c $c]
    foreach end {27 m40 85} {
        set b [dict get $values bal_code_$end]
        set scale [expr {[dict get $values lsb_na_$end] / [dict get $sigma $end]}]
        dict set out z_$end [expr {($c - $b) * $scale}]
        dict set out d_$end [expr {($b27 - $b) * $scale}]
        dict set out codes_$end [expr {$b - $b27}]
        dict set out scale_$end $scale
    }
    return $out
}

proc drift::report {data noise} {
    variable ends
    set out {}
    foreach corner [lsort [dict keys $data]] {
        if {![dict exists $noise $corner]} {
            fail "no noise run at $corner"
        }
        foreach end {27 m40 85} {
            if {![dict exists $noise $corner $end]} {
                fail "no noise run at $corner, [expr {$end eq "m40" ? -40 : $end}] C"
            }
        }
        set sigma [dict get $noise $corner]
        if {![dict exists $data $corner samples] || [dict size [dict get $data $corner samples]] < 2} {
            fail "$corner: fewer than two draws"
        }
        set samples [dict get $data $corner samples]
        lappend out "corner $corner"
        lappend out [format "  %6s %8s %8s %8s %4s %8s %8s %8s %8s" draw b27 b-40 b85 c \
            z-40 z85 "ones-40" ones85]
        foreach end $ends {
            set d($end) {}
            set codes($end) {}
            set worst8($end) 0.0
            set worstall($end) 0.0
            set lo8($end) 100.0
            set hi8($end) 0.0
        }
        foreach sample [lsort -integer [dict keys $samples]] {
            set values [dict get $samples $sample]
            set r [residuals $values $sigma]
            foreach end $ends {
                lappend d($end) [dict get $r d_$end]
                lappend codes($end) [dict get $r codes_$end]
                set z [dict get $r z_$end]
                set ones [expr {100.0 * [phi $z]}]
                set ones_$end $ones
                if {abs($z) > $worstall($end)} {
                    set worstall($end) [expr {abs($z)}]
                }
                if {$sample <= 8} {
                    if {abs($z) > $worst8($end)} {
                        set worst8($end) [expr {abs($z)}]
                    }
                    set lo8($end) [expr {min($lo8($end), $ones)}]
                    set hi8($end) [expr {max($hi8($end), $ones)}]
                }
            }
            lappend out [format "  %6d %8.3f %8.3f %8.3f %4d %8.4f %8.4f %8.2f %8.2f" $sample \
                [dict get $values bal_code_27] [dict get $values bal_code_m40] \
                [dict get $values bal_code_85] [dict get $r c] [dict get $r z_m40] \
                [dict get $r z_85] $ones_m40 $ones_85]
        }
        set count [dict size $samples]
        lappend out "drift_draws_$corner = $count"
        foreach end $ends {
            lassign [stats $d($end)] mean spread
            lassign [stats $codes($end)] cmean cspread
            lappend out [format "drift_spread_%s_sigma_%s = %.4f" $end $corner $spread]
            lappend out [format "drift_mean_%s_sigma_%s = %.4f" $end $corner $mean]
            lappend out [format "drift_spread_%s_lsb_%s = %.4f" $end $corner $cspread]
            lappend out [format "drift_mean_%s_lsb_%s = %.4f" $end $corner $cmean]
            if {[dict exists $data $corner nominal]} {
                set r [residuals [dict get $data $corner nominal] $sigma]
                lappend out [format "drift_nominal_%s_sigma_%s = %.4f" $end $corner \
                    [dict get $r d_$end]]
            }
            if {$count >= 8} {
                lappend out [format "z_worst_seeds8_%s_%s = %.4f" $end $corner $worst8($end)]
                lappend out [format "ones_min_seeds8_%s_%s = %.2f" $end $corner $lo8($end)]
                lappend out [format "ones_max_seeds8_%s_%s = %.2f" $end $corner $hi8($end)]
            }
            lappend out [format "z_worst_all_%s_%s = %.4f" $end $corner $worstall($end)]
        }
        foreach end {27 m40 85} {
            set scales {}
            set currents {}
            set lsbs {}
            dict for {sample values} $samples {
                lappend scales [dict get [residuals $values $sigma] scale_$end]
                set lsb [dict get $values lsb_na_$end]
                lappend lsbs $lsb
                lappend currents [expr {([dict get $values bal_code_$end] - 127.5) * $lsb}]
            }
            lappend out [format "lsb_over_sigma_%s_%s = %.4f" $end $corner \
                [lindex [stats $scales] 0]]

            # balance current's spread over the draws, rho and the DAC's half range in it
            set sigma_mm [lindex [stats $currents] 1]
            lappend out [format "sigma_mm_%s_na_%s = %.3f" $end $corner $sigma_mm]
            lappend out [format "rho_%s_%s = %.3f" $end $corner \
                [expr {$sigma_mm / [dict get $sigma $end]}]]
            lappend out [format "half_range_%s_sigma_mm_%s = %.3f" $end $corner \
                [expr {127.5 * [lindex [stats $lsbs] 0] / $sigma_mm}]]
        }
    }
    return [join $out \n]
}

proc drift::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/drift.tcl DRIFTDIR NOISEDIR"
        return 2
    }
    if {[catch {
        puts [report [read_drift [lindex $argv 0]] [read_noise [lindex $argv 1]]]
    } message]} {
        puts stderr "drift: $message"
        return 2
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [drift::main $::argv]
}
