# ----------------------------------------------------------------------------------------------
# devices.tcl: a cell's schematic device names in its simulated netlist
# ----------------------------------------------------------------------------------------------
# Usage: tclsh devices.tcl NETLIST CELL SCHEMATIC OUT NAME ...
# Magic numbers an extracted cell's instances anew, so a device is found by its model, nets, W and
# L; a device of m=N, or drawn as fingers, maps to the list of its units.

proc fail {message} {
    puts stderr "devices: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim [regsub {\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# SPICE number with a scale suffix
proc number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    foreach {name scale} $scales {
        if {[string match "${name}*" $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne ""} {
        return ""
    }
    return [expr {double($mantissa)}]
}

# instance name -> key, for the kit's MOS devices inside .subckt CELL
proc mos_devices {path cell} {
    set inside 0
    set found 0
    set devices [dict create]
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $head]} {
            continue
        }
        set model [lindex $words 5]
        if {![string match sg13_*mos $model]} {
            continue
        }
        lassign [lrange $words 1 4] drain gate source bulk
        set w ""
        set l ""
        set m 1
        foreach word [lrange $words 6 end] {
            if {[regexp {^w=(.+)$} $word -> value]} {
                set w [number $value]
            }
            if {[regexp {^l=(.+)$} $word -> value]} {
                set l [number $value]
            }
            if {[regexp {^m=(.+)$} $word -> value]} {
                set m $value
            }
        }
        if {$w eq "" || $l eq ""} {
            fail "$path: $head has no plain W and L"
        }
        if {![string is integer -strict $m] || $m < 1} {
            fail "$path: $head has no whole m"
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [format %.4g $w] [format %.4g $l]]
        dict set devices $head $key
        set ::units($path,$head) $m
        set ::width($path,$head) $w
    }
    if {$found != 1} {
        fail "$path: no single .subckt $cell"
    }
    return $devices
}

# the devices whose keys, as PROJECT gives them, equal KEY's
proc matches {devices key {project whole_key}} {
    set names {}
    dict for {name other} $devices {
        if {[$project $other] eq [$project $key]} {
            lappend names $name
        }
    }
    return $names
}

proc whole_key {key} {
    return $key
}

# the key without the width, for a device drawn as parallel fingers
proc fingers_key {key} {
    lreplace $key 4 4
}

if {$argc < 5} {
    fail "usage: tclsh devices.tcl NETLIST CELL SCHEMATIC OUT NAME ..."
}
lassign $argv netlist cell schematic out
set simulated [mos_devices $netlist $cell]
set drawn [mos_devices $schematic $cell]

set lines [list "*ng_script" "* written by benches/devices.tcl from $netlist"]
set number 0
set all {}
set owners {}
foreach name [lrange $argv 4 end] {
    set name [string tolower $name]
    if {![dict exists $drawn $name]} {
        fail "$schematic: no device $name in $cell"
    }
    set key [dict get $drawn $name]
    set twins [matches $drawn $key]
    if {[llength $twins] != 1} {
        fail "$schematic: $name is not told apart from [join $twins {, }] by its nets and size"
    }
    set found [matches $simulated $key]
    set total 0
    foreach instance $found {
        incr total $units($netlist,$instance)
    }
    set wanted $units($schematic,$name)

    # no instance of its width: parallel fingers whose widths add up to it
    if {[llength $found] == 0} {
        set twins [matches $drawn $key fingers_key]
        if {[llength $twins] != 1} {
            fail "$schematic: $name is not told apart from [join $twins {, }] by its nets and length"
        }
        set found [matches $simulated $key fingers_key]
        set sum 0.0
        foreach instance $found {
            set sum [expr {$sum + $width($netlist,$instance) * $units($netlist,$instance)}]
        }
        set full [expr {$width($schematic,$name) * $wanted}]
        if {[llength $found] == 0 || abs($sum - $full) > 1e-3 * $full} {
            fail "$netlist: [llength $found] devices of [format %.4g $sum] m of width in all match $name of [format %.4g $full] m ($key)"
        }
        set total $wanted
    }
    if {[llength $found] == 0 || $total != $wanted} {
        fail "$netlist: [llength $found] devices of m $total in all match $name of m=$wanted ($key)"
    }
    if {[llength $found] == 1} {
        lappend lines "set dev_$name = [lindex $found 0]"
    } else {
        lappend lines "set dev_$name = ( [join $found] )"
    }
    incr number
    foreach instance $found {
        lappend all $instance
        lappend owners $number
    }
}
lappend lines "set devunits = ( [join $all] )" "set devowner = ( [join $owners] )"

if {[catch {open $out w} channel]} {
    fail "cannot write $out"
}
puts $channel [join $lines \n]
close $channel
