# ----------------------------------------------------------------------------------------------
# devices.test: schematic device names found in an extracted netlist
# ----------------------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches devices.tcl]
set cases [file join $root tests cases]
set schematic [file join $cases devices_schematic.spice]
set extracted [file join $cases devices_extracted.spice]

# runs the script; returns its exit code, its messages and what it wrote
proc map {netlist args} {
    set out [makeFile {} devices.ng]
    file delete $out
    set code [catch {exec tclsh $::script $netlist cell $::schematic $out {*}$args} message]
    set text ""
    if {[file exists $out]} {
        set channel [open $out r]
        set text [read $channel]
        close $channel
    }
    return [list $code $message $text]
}

test devices-1 {renumbered and exchanged devices found by nets and size} -body {
    lassign [map $extracted xns0 XNS1 xni0 xni1 xpi0 xpi1] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xns0 = x6} {set dev_xns1 = x1} {set dev_xni0 = x3} {set dev_xni1 = x4} {set dev_xpi0 = x2} {set dev_xpi1 = x5} {set devunits = ( x6 x1 x3 x4 x2 x5 )} {set devowner = ( 1 2 3 4 5 6 )}}}

test devices-2 {the schematic maps to its own names} -body {
    lassign [map $schematic xns1 xpi0] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xns1 = xns1} {set dev_xpi0 = xpi0} {set devunits = ( xns1 xpi0 )} {set devowner = ( 1 2 )}}}

test devices-3 {a script for ngspice: first line marks it} -body {
    lassign [map $extracted xns0] code message text
    lindex [split $text \n] 0
} -result {*ng_script}

test devices-4 {twins in the schematic fail} -body {
    lassign [map $extracted xc1] code message text
    list $code [string match "*not told apart*" $message] $text
} -result {1 1 {}}

test devices-5 {a name the schematic lacks fails} -body {
    lassign [map $extracted xnr0] code message text
    list $code [string match "*no device xnr0*" $message] $text
} -result {1 1 {}}

test devices-6 {a device missing from the netlist fails} -body {
    lassign [map [file join $cases devices_garbled.spice] xns0] code message text
    list $code [string match "*no plain W and L*" $message] $text
} -result {1 1 {}}

test devices-7 {a missing netlist fails} -body {
    lassign [map [file join $cases devices_none.spice] xns0] code message text
    list $code [string match "*cannot read*" $message] $text
} -result {1 1 {}}

test devices-8 {a netlist without the cell fails} -body {
    set other [makeFile ".subckt other x y\n.ends other\n" other.spice]
    lassign [map $other xns0] code message text
    list $code [string match "*no single .subckt cell*" $message] $text
} -result {1 1 {}}

test devices-9 {a device of another size is not the schematic's} -body {
    set channel [open $extracted r]
    set text [string map {"X6 s0 bias vss vss sg13_lv_nmos w=4u" "X6 s0 bias vss vss sg13_lv_nmos w=3u"} [read $channel]]
    close $channel
    set resized [makeFile $text resized.spice]
    lassign [map $resized xns0] code message text
    list $code [string match "*1 devices of 3e-06 m of width in all match xns0*" $message] $text
} -result {1 1 {}}

# a master of m=3 and a capacitor of m=2, each drawn as units
proc map_units {netlist args} {
    set schematic $::schematic
    set ::schematic [file join $::cases devices_units_schematic.spice]
    set result [map $netlist {*}$args]
    set ::schematic $schematic
    return $result
}

test devices-16 {a device drawn as two fingers maps to both} -body {
    lassign [map_units [file join $cases devices_fingers_extracted.spice] xns xmd] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xns = ( x2 x6 )} {set dev_xmd = ( x0 x3 x5 )} {set devunits = ( x2 x6 x0 x3 x5 )} {set devowner = ( 1 1 2 2 2 )}}}

test devices-17 {fingers that add up to half the width fail} -body {
    lassign [map_units [file join $cases devices_fingers_short.spice] xns] code message text
    list $code [string match "*width in all match xns*" $message] $text
} -result {1 1 {}}

test devices-10 {an m=N device maps to its N extracted units, in netlist order} -body {
    lassign [map_units [file join $cases devices_units_extracted.spice] xcg xmd xns] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xcg = ( x1 x4 )} {set dev_xmd = ( x0 x3 x5 )} {set dev_xns = x2} {set devunits = ( x1 x4 x0 x3 x5 x2 )} {set devowner = ( 1 1 2 2 2 3 )}}}

test devices-11 {the schematic's m=N device is one instance} -body {
    lassign [map_units [file join $cases devices_units_schematic.spice] xmd xcg] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xmd = xmd} {set dev_xcg = xcg} {set devunits = ( xmd xcg )} {set devowner = ( 1 2 )}}}

test devices-12 {a unit missing from the extraction fails} -body {
    set channel [open [file join $cases devices_units_extracted.spice] r]
    set text [string map {"X3 bias bias vss vss sg13_lv_nmos w=2u l=16u\n" ""} [read $channel]]
    close $channel
    set short [makeFile $text short.spice]
    lassign [map_units $short xmd] code message text
    list $code [string match "*2 devices of m 2 in all match xmd of m=3*" $message] $text
} -result {1 1 {}}

test devices-13 {a unit too many fails} -body {
    set channel [open [file join $cases devices_units_extracted.spice] r]
    set text [string map {"X5 " "X6 bias bias vss vss sg13_lv_nmos w=2u l=16u\nX5 "} [read $channel]]
    close $channel
    set long [makeFile $text long.spice]
    lassign [map_units $long xmd] code message text
    list $code [string match "*4 devices of m 4 in all match xmd of m=3*" $message] $text
} -result {1 1 {}}

test devices-14 {an m=N device as one instance of m=N in the netlist} -body {
    set merged [makeFile ".subckt cell vdd vss a bias\nX9 vss bias bias vss sg13_lv_nmos w=2u l=16u m=3\n.ends cell\n" merged.spice]
    lassign [map_units $merged xmd] code message text
    list $code [lindex [split [string trim $text] \n] 2]
} -result {0 {set dev_xmd = x9}}

test devices-15 {an m that is no whole number fails} -body {
    set bad [makeFile ".subckt cell vdd vss a bias\nX9 vss bias bias vss sg13_lv_nmos w=2u l=16u m=1.5\n.ends cell\n" bad.spice]
    lassign [map_units $bad xmd] code message text
    list $code [string match "*no whole m*" $message] $text
} -result {1 1 {}}

cleanupTests
