#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# attribution.tcl: group shares of offset and drift from plant logs
# ----------------------------------------------------------------------------------------------
# Usage: tclsh benches/attribution.tcl DIR ?DRIFTLOG?

namespace eval attribution {
    variable temps {27 -40 85}
    variable terms {delvto factuo w l}
}

proc attribution::fail {message} {
    return -code error -errorcode {ATTRIBUTION INPUT} $message
}

proc attribution::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
        || [string match -nocase *inf* $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc attribution::corner_of {folder} {
    set name [file tail $folder]
    regsub {_part_.*$} $name {} name
    return $name
}

# One run log into the dictionary data: plants, nominal and shifts, by corner.
proc attribution::read_log {log corner dataName} {
    upvar 1 $dataName data
    variable temps
    variable terms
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
    set lines 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            attr_plant {
                if {[llength $words] != 6} {
                    fail "$log: garbled plant line: $line"
                }
                lassign $words - path type nvt nwl group
                if {$type ni {nmos pmos}} {
                    fail "$log: unknown device type in: $line"
                }
                set nvt [number $nvt "$log: count"]
                set nwl [number $nwl "$log: count"]
                if {$nvt < 1 || $nwl < 1} {
                    fail "$log: a count below 1 in: $line"
                }
                set entry [list $type $nvt $nwl $group]
                if {[dict exists $data $corner plant $path]
                    && [dict get $data $corner plant $path] ne $entry} {
                    fail "$log: plant $path listed two ways"
                }
                dict set data $corner plant $path $entry
            }
            attr_nominal {
                if {[llength $words] != 5} {
                    fail "$log: garbled nominal line: $line"
                }
                lassign $words - temp lsb ibal tstar
                set temp [number $temp "$log: temperature"]
                set temp [expr {round($temp)}]
                if {$temp ni $temps} {
                    fail "$log: unexpected temperature $temp"
                }
                set lsb [number $lsb "$log: LSB"]
                set ibal [number $ibal "$log: balance"]
                number $tstar "$log: t*"
                if {$lsb <= 0} {
                    fail "$log: the LSB at $temp C is not positive"
                }
                if {[dict exists $data $corner nominal $temp]} {
                    lassign [dict get $data $corner nominal $temp] oldlsb oldibal
                    if {abs($oldlsb - $lsb) > 1e-4 * $lsb || abs($oldibal - $ibal) > 0.01 * $lsb} {
                        fail "$log: the unplanted balance at $temp C differs between runs"
                    }
                }
                dict set data $corner nominal $temp [list $lsb $ibal]
            }
            attr {
                if {[llength $words] != 7} {
                    fail "$log: garbled plant result: $line"
                }
                lassign $words - path term sign temp shift sigma
                if {$term ni $terms} {
                    fail "$log: unknown term in: $line"
                }
                if {$sign ni {1 -1}} {
                    fail "$log: sign is not 1 or -1 in: $line"
                }
                set temp [expr {round([number $temp "$log: temperature"])}]
                if {$temp ni $temps} {
                    fail "$log: unexpected temperature $temp"
                }
                set shift [number $shift "$log: shift"]
                number $sigma "$log: sigma"
                if {[dict exists $data $corner shift $path $term $sign $temp]} {
                    fail "$log: $path $term $sign at $temp C printed twice"
                }
                dict set data $corner shift $path $term $sign $temp $shift
                incr lines
            }
        }
    }
    if {$lines == 0} {
        fail "$log: no plant result"
    }
}

proc attribution::read_dir {dir} {
    if {![file isdirectory $dir]} {
        fail "missing folder: $dir"
    }
    set folders [lsort [glob -nocomplain -type d -directory $dir *]]
    if {[llength $folders] == 0} {
        fail "no run folder under $dir"
    }
    set data [dict create]
    foreach folder $folders {
        read_log [file join $folder run.log] [corner_of $folder] data
    }
    return $data
}

# Shares of one corner: a list of rows {group path term offset_na drift_m40 drift_85} and the
# nominal LSB at each temperature.
proc attribution::shares {data corner} {
    variable temps
    variable terms
    foreach temp $temps {
        if {![dict exists $data $corner nominal $temp]} {
            fail "$corner: no unplanted balance at $temp C"
        }
        set lsb($temp) [lindex [dict get $data $corner nominal $temp] 0]
    }
    if {![dict exists $data $corner shift]} {
        fail "$corner: no plant result"
    }
    foreach path [dict keys [dict get $data $corner shift]] {
        if {![dict exists $data $corner plant $path]} {
            fail "$corner: $path has results but no plant line"
        }
    }
    set rows {}
    dict for {path entry} [dict get $data $corner plant] {
        lassign $entry type nvt nwl group
        foreach term $terms {
            set count [expr {$term in {w l} ? $nwl : $nvt}]
            foreach temp $temps {
                foreach sign {1 -1} {
                    if {![dict exists $data $corner shift $path $term $sign $temp]} {
                        fail "$corner: $path $term $sign at $temp C is missing"
                    }
                    set s($sign) [dict get $data $corner shift $path $term $sign $temp]
                }
                set a($temp) [expr {($s(1) - $s(-1)) / 2.0}]
            }
            set offset [expr {sqrt($count) * $a(27)}]
            set drift {}
            foreach temp {-40 85} {
                lappend drift [expr {sqrt($count) * abs($a($temp) / $lsb($temp) - $a(27) / $lsb(27))}]
            }
            lappend rows [list $group $path $term $offset {*}$drift]
        }
    }
    return $rows
}

proc attribution::quadrature {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Per group: {group offset_na drift_m40 drift_85}, in the order the plants were listed.
proc attribution::groups {rows} {
    set order {}
    foreach row $rows {
        lassign $row group path term offset cold hot
        if {$group ni $order} {
            lappend order $group
        }
        lappend offsets($group) $offset
        lappend colds($group) $cold
        lappend hots($group) $hot
    }
    set result {}
    foreach group $order {
        lappend result [list $group [quadrature $offsets($group)] [quadrature $colds($group)] \
            [quadrature $hots($group)]]
    }
    return $result
}

# The group of largest share in column (1 offset, 2 cold, 3 hot).
proc attribution::worst {groups column} {
    set best ""
    set value -1.0
    foreach group $groups {
        if {[lindex $group $column] > $value} {
            set value [lindex $group $column]
            set best [lindex $group 0]
        }
    }
    return [list $best $value]
}

# Spread of the draws from a drift.tcl log: {corner {m40 85}}.
proc attribution::read_draws {log} {
    if {![file readable $log]} {
        fail "missing drift log: $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set draws [dict create]
    foreach {- name corner value} [regexp -all -inline -line \
            {^drift_spread_(m40|85)_lsb_(\w+) = (\S+)$} $text] {
        dict set draws $corner $name [number $value "$log: drift_spread_${name}_lsb_$corner"]
    }
    if {[dict size $draws] == 0} {
        fail "$log: no drift spread"
    }
    return $draws
}

proc attribution::report {data {draws {}}} {
    set out {}
    foreach corner [lsort [dict keys $data]] {
        set rows [shares $data $corner]
        set groups [groups $rows]
        set total [quadrature [lmap group $groups {lindex $group 1}]]
        set cold [quadrature [lmap group $groups {lindex $group 2}]]
        set hot [quadrature [lmap group $groups {lindex $group 3}]]
        lappend out "corner $corner"
        lappend out [format "  %-11s %10s %8s %11s %11s" group "offset nA" "share %" "-40 C LSB" "85 C LSB"]
        foreach group $groups {
            lassign $group name offset gcold ghot
            set share [expr {$total > 0 ? 100.0 * $offset * $offset / ($total * $total) : 0.0}]
            lappend out [format "  %-11s %10.3f %8.2f %11.3f %11.3f" $name $offset $share $gcold $ghot]
        }
        lappend out [format "attr_sigma_mm_na_%s = %.4f" $corner $total]
        lappend out [format "attr_drift_m40_lsb_%s = %.4f" $corner $cold]
        lappend out [format "attr_drift_85_lsb_%s = %.4f" $corner $hot]
        lassign [worst $groups 2] name value
        lappend out [format "attr_worst_m40 %s %s %.4f" $corner $name $value]
        lassign [worst $groups 3] name value
        lappend out [format "attr_worst_85 %s %s %.4f" $corner $name $value]
        if {[dict exists $draws $corner]} {
            foreach end {m40 85} predicted [list $cold $hot] {
                if {![dict exists $draws $corner $end]} {
                    fail "drift log: no $end spread at $corner"
                }
                set spread [dict get $draws $corner $end]
                if {$spread <= 0} {
                    fail "drift log: the $end spread at $corner is not positive"
                }
                set ratio [expr {$predicted / $spread}]
                lappend out [format "attr_closure_%s_%s = %.4f" $end $corner $ratio]
                lappend out [format "attr_stands_%s_%s = %d" $end $corner \
                    [expr {abs($ratio - 1.0) <= 0.2}]]
            }
        }
    }
    return [join $out \n]
}

proc attribution::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/attribution.tcl DIR ?DRIFTLOG?"
        return 2
    }
    if {[catch {
        set data [read_dir [lindex $argv 0]]
        set draws {}
        if {[llength $argv] == 2} {
            set draws [read_draws [lindex $argv 1]]
        }
        puts [report $data $draws]
    } message]} {
        puts stderr "attribution: $message"
        return 2
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [attribution::main $::argv]
}
