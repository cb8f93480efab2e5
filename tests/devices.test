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
} -result {0 {{set dev_xns0 = x6} {set dev_xns1 = x1} {set dev_xni0 = x3} {set dev_xni1 = x4} {set dev_xpi0 = x2} {set dev_xpi1 = x5}}}

test devices-2 {the schematic maps to its own names} -body {
    lassign [map $schematic xns1 xpi0] code message text
    list $code [lrange [split [string trim $text] \n] 2 end]
} -result {0 {{set dev_xns1 = xns1} {set dev_xpi0 = xpi0}}}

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
    list $code [string match "*0 devices match xns0*" $message] $text
} -result {1 1 {}}

cleanupTests
