#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# rho.tcl: balance-current mismatch against the ring's noise
# ----------------------------------------------------------------------------------------------
# Usage: tclsh benches/rho.tcl --balance DIR --noise DIR ?--corner tt? ?--samples N?

namespace eval rho {
    variable usage "usage: tclsh benches/rho.tcl --balance DIR --noise DIR ?--corner CORNER? ?--samples N?"
}

proc rho::fail {message} {
    return -code error -errorcode {RHO INPUT} $message
}

# A finite decimal number, as a run log prints it
proc rho::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
            fail "$what is not finite: '$text'"
        }
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# {name value} for each name printed exactly once as "name = value"
proc rho::figures {log names} {
    if {![file isfile $log]} {
        fail "missing run log: $log"
    }
    if {[catch {open $log r} channel]} {
        fail "unreadable run log $log: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string first "no figure printed" $text] >= 0} {
        fail "$log: the bench gave no figure"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name raw]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$log: $name printed more than once"
        }
        dict set found $name [number $raw "$log: $name"]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$log: no $name line"
        }
    }
    return $found
}

# The run logs CORNER_sample_1 .. CORNER_sample_N, in sample order
proc rho::sample_logs {folder corner} {
    if {![file isdirectory $folder]} {
        fail "missing folder: $folder"
    }
    set index [dict create]
    foreach dir [glob -nocomplain -type d -directory $folder *] {
        set name [file tail $dir]
        if {[string match ${corner}_sample_* $name]
            && [regexp {^[0-9]+$} [string range $name [string length ${corner}_sample_] end] digits]} {
            dict set index [scan $digits %d] [file join $dir run.log]
        }
    }
    if {[dict size $index] == 0} {
        fail "$folder: no samples of $corner"
    }
    set numbers [lsort -integer [dict keys $index]]
    set wanted {}
    for {set i 1} {$i <= [llength $numbers]} {incr i} {
        lappend wanted $i
    }
    if {$numbers ne $wanted} {
        fail "$folder: samples of $corner are not numbered 1..N: [join $numbers {, }]"
    }
    return [lmap i $numbers {dict get $index $i}]
}

proc rho::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, divisor N - 1
proc rho::deviation {values} {
    set m [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $m) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Figures from the balance currents, the DAC's LSB as built and the noise current (all nA)
proc rho::report {ibal lsb_dac sigma_noise} {
    set n [llength $ibal]
    if {$n < 2} {
        fail "$n sample(s): a standard deviation needs at least 2"
    }
    if {$sigma_noise <= 0} {
        fail "sigma_noise is not positive: $sigma_noise"
    }
    set m [mean $ibal]
    set sigma_mm [deviation $ibal]
    if {$sigma_mm <= 0} {
        fail "all samples give the same balance current: mismatch does not act"
    }

    # a part balances at code 128 + ibal/LSB: the codes reach -128 to +127 LSB
    set lsb_max [expr {$sigma_noise / 6.0}]
    set low [expr {(128 * $lsb_max + $m) / $sigma_mm}]
    set high [expr {(127 * $lsb_max - $m) / $sigma_mm}]

    return [list \
        samples            $n \
        ibal_mean_na       $m \
        sigma_mm_na        $sigma_mm \
        sigma_noise_na     $sigma_noise \
        rho                [expr {$sigma_mm / $sigma_noise}] \
        lsb_dac_na         $lsb_dac \
        noise_over_lsb_dac [expr {$sigma_noise / $lsb_dac}] \
        lsb_max_na         $lsb_max \
        fs_na              [expr {255 * $lsb_max}] \
        fs_low_sigma       $low \
        fs_high_sigma      $high \
        fs_covers_4sigma   [expr {$low >= 4 && $high >= 4}]]
}

proc rho::options {argv} {
    variable usage
    set options [dict create --corner tt]
    if {[llength $argv] % 2} {
        fail $usage
    }
    foreach {key value} $argv {
        if {$key ni {--balance --noise --corner --samples}} {
            fail "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    foreach key {--balance --noise} {
        if {![dict exists $options $key]} {
            fail "$key is required; $usage"
        }
    }
    if {[dict exists $options --samples] && ![string is integer -strict [dict get $options --samples]]} {
        fail "--samples is not a whole number: [dict get $options --samples]"
    }
    return $options
}

proc rho::main {argv} {
    if {[catch {
        set options [options $argv]
        set corner [dict get $options --corner]
        set logs [sample_logs [dict get $options --balance] $corner]
        if {[dict exists $options --samples] && [llength $logs] != [dict get $options --samples]} {
            fail "[llength $logs] samples of $corner found, [dict get $options --samples] expected"
        }
        set runs [lmap log $logs {figures $log {ibal_na lsb_na}}]
        set noise [figures [file join [dict get $options --noise] $corner run.log] {sigma_i_na}]
        foreach run $runs {
            if {[dict get $run lsb_na] <= 0} {
                fail "a sample's lsb_na is not positive"
            }
        }
        set result [report [lmap run $runs {dict get $run ibal_na}] \
            [mean [lmap run $runs {dict get $run lsb_na}]] [dict get $noise sigma_i_na]]
    } message]} {
        puts stderr "rho: ERROR $message"
        return 2
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [rho::main $::argv]
}
