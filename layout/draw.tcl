# ----------------------------------------------------------------------------------------------
# draw.tcl: kit devices, wires, vias and ties in Magic
# ----------------------------------------------------------------------------------------------
# Coordinates are in um. Every proc paints into the edit cell.

namespace eval draw {
    variable pin
    variable terminals
    array set pin {}
    array set terminals {}

    # via and contact pads (um)
    variable cut        0.20
    variable pad1       0.30
    variable padwide    0.26
    variable padlong    0.56
    variable polypad    0.30
    variable contact    0.16
}

# ---- painting ----------------------------------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A Manhattan path through the points; each segment is extended by half the width at both ends.
proc draw::wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "draw::wire: segment ($x1,$y1)-($x2,$y2) is not Manhattan"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# ---- vias --------------------------------------------------------------------------------------

# Via1 with a square Metal1 pad and a Metal2 pad elongated along y.
proc draw::via1 {x y} {
    variable cut
    variable pad1
    variable padwide
    square via1 $x $y $cut
    square metal1 $x $y $pad1
    rect metal2 [expr {$x - $padwide / 2}] [expr {$y - $pad1 / 2}] \
        [expr {$x + $padwide / 2}] [expr {$y + $pad1 / 2}]
}

# Via2 with a Metal2 pad along y and a Metal3 pad along x. A gate stack, which nothing else joins on
# Metal2, asks for a larger Metal2 pad to meet the minimum area.
proc draw::via2 {x y {width 0.2} {height 0.4}} {
    variable cut
    square via2 $x $y $cut
    rect metal2 [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
}

# A gate contact on poly, stacked up to Metal3.
proc draw::gate_stack {x y {top metal3}} {
    variable polypad
    variable contact
    variable pad1
    variable padwide
    variable padlong
    square poly $x $y $polypad
    square pc $x $y $contact
    square metal1 $x $y $pad1
    if {$top eq "metal1"} return
    via1 $x $y
    if {$top eq "metal2"} return
    via2 $x $y $padwide $padlong
}

# ---- ties --------------------------------------------------------------------------------------

# A row of substrate (psd) or well (nsd) contacts under a Metal1 rail of the given width.
proc draw::tie_row {kind x1 x2 y rail} {
    variable contact
    set diffusion [expr {$kind eq "substrate" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "substrate" ? "psc" : "nsc"}]
    set half [expr {$contact / 2.0}]
    rect $diffusion $x1 [expr {$y - $half - 0.07}] $x2 [expr {$y + $half + 0.07}]
    rect $cut [expr {$x1 + 0.07}] [expr {$y - $half}] [expr {$x2 - 0.07}] [expr {$y + $half}]
    rect metal1 $x1 [expr {$y - $rail / 2.0}] $x2 [expr {$y + $rail / 2.0}]
}

# ---- devices -----------------------------------------------------------------------------------

# The terminals of a generated device cell, in its own coordinates: {name {x y} ...}. The kit's
# generator labels D, S and G (one finger) or D0, S1, G0, G1 (two fingers); the third diffusion
# contact of two fingers has no label and lies as far right of S1 as D0 lies left.
proc draw::cell_terminals {def} {
    variable terminals
    if {[info exists terminals($def)]} {
        return $terminals($def)
    }
    set found {}
    select top cell
    edit
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    identify draw_probe
    foreach name {D S G D0 S1 G0 G1} {
        select top cell
        edit
        select cell draw_probe
        edit
        # findlabel leaves the box where it was when the label is missing
        box values 9999 9999 9999 9999
        findlabel $name
        lassign [box values] x1 y1
        if {$x1 != 9999 || $y1 != 9999} {
            lappend found $name [list $x1 $y1]
        }
    }
    select top cell
    edit
    select cell draw_probe
    delete
    if {[dict exists $found D0] && [dict exists $found S1]} {
        lassign [dict get $found D0] x0 y0
        lassign [dict get $found S1] x1 y1
        dict set found D2 [list [expr {2 * $x1 - $x0}] $y0]
    }
    if {[dict size $found] == 0} {
        error "draw::cell_terminals: no labelled terminal in $def"
    }
    set terminals($def) $found
    return $found
}

# Place a kit device with the centre of its diffusion (between D and S, or at S1 for two fingers)
# at (x, y). orient is 0, h (mirrored left to right), v, 180, or 90 and 270 (turned clockwise, so
# that the channel runs along y). Afterwards draw::at INST TERMINAL gives each terminal's centre in
# the edit cell.
proc draw::device {inst model x y orient args} {
    variable pin
    select clear
    box values 0 0 0 0
    magic::gencell sg13g2::$model draw_new {*}$args
    set def [instance list celldef draw_new]
    select cell draw_new
    delete
    set found [cell_terminals $def]
    if {[dict exists $found S1]} {
        lassign [dict get $found S1] ax ay
    } else {
        lassign [dict get $found D] dx dy
        lassign [dict get $found S] sx sy
        set ax [expr {($dx + $sx) / 2.0}]
        set ay [expr {($dy + $sy) / 2.0}]
    }
    lassign [turn $orient $ax $ay] ax ay
    set ox [expr {$x - $ax}]
    set oy [expr {$y - $ay}]
    select clear
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $ox $oy
    identify $inst
    select clear
    dict for {name xy} $found {
        lassign [turn $orient {*}$xy] px py
        set pin($inst,$name) [list [format %.3f [expr {$ox + $px}]] [format %.3f [expr {$oy + $py}]]]
    }
    return $def
}

proc draw::turn {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        90  {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
        default {error "draw::turn: orientation $orient"}
    }
}

proc draw::at {inst name} {
    variable pin
    if {![info exists pin($inst,$name)]} {
        error "draw::at: $inst has no terminal $name"
    }
    return $pin($inst,$name)
}

proc draw::x {inst name} {lindex [at $inst $name] 0}
proc draw::y {inst name} {lindex [at $inst $name] 1}

# ---- ports and output --------------------------------------------------------------------------

proc draw::port {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

proc draw::drc_errors {} {
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes])"
        foreach one [lrange $boxes 0 40] {
            puts "drc:   at $one"
        }
        incr count [llength $boxes]
    }
    return $count
}
