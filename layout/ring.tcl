# ----------------------------------------------------------------------------------------------
# ring.tcl: eight starved NAND stages in one row
# ----------------------------------------------------------------------------------------------
# Run by `make layout` in Magic with the kit's sg13g2 technology; writes build/gds/ring.gds.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set gds [file join [file dirname $here] build gds ring.gds]

# ---- devices (as in cells/ring.spice) -----------------------------------------------------------
# Stage nets: out is the stage's node, in the node before it, x the stage's own, tilt tp in even
# stages and tn in odd ones. A device left out of a table is left out of the drawing.

#   name  kind  w      l     drain  gate  source
set stage_devices {
    XPR   pmos  0.3    0.2   out    rel   vdd
    XPI   pmos  1      4     out    in    vdd
    XNI   nmos  2      1     out    in    x
    XNS   nmos  4      8     x      ibn   vss
    XNT   nmos  2      16    x      tilt  vss
}

# ties k to k+4 (rppd)
set tie_size     {w 0.5 l 40}

# masters: units are repeated instances, left to right in the order of the plan below
#   name  kind  w      l     units  drain  gate  source
set bias_devices {
    XMDN  nmos  4      8     4      ibn    ibn   vss
    XMD0  nmos  2      16    4      tp     tp    vss
    XMD1  nmos  2      16    4      tn     tn    vss
    XMDP  pmos  1      10    2      ibp    ibp   vdd
    XC0   pmos  1      40    1      tp     ibp   vdd
    XC1   pmos  1      40    1      tn     ibp   vdd
    XCG0  pmos  4      4     1      vdd    tp    vdd
    XCG1  pmos  4      4     1      vdd    tn    vdd
    XCGN  pmos  4      4     6      vdd    ibn   vdd
}

# unit order of the diodes (NMOS band) and of the gate capacitors (PMOS band): tp and tn in
# common centroid, ibn units outside them
set diode_plan   {XMDN XMDN XMD0 XMD1 XMD1 XMD0 XMD0 XMD1 XMD1 XMD0 XMDN XMDN}
set cap_plan     {XCGN XCGN XCGN XCG0 XCG1 XCGN XCGN XCGN}

# the latch's input stage, copied as the dummy load of the six other nodes
set pair_devices {
    XD    nmos  0.5    0.3   vdd    in    tail
    XDT   nmos  1      0.13  tail   vss   vss
}

# ---- floor plan (um) ---------------------------------------------------------------------------
# One column a stage: NMOS above the node channel (XNI under XNS, XNT beside them, drains facing),
# PMOS below it; the band above the NMOS holds the dummy input pairs and leaves a notch for the
# latch, whose inputs are at its bottom edge. The ties lie along the row under the PMOS.

set pitch        8.8
set order        {5 6 7 0 1 2 3 4}
set columns      [expr {[llength $order] + 2}]

# channel (Metal3), from the bottom: the even nodes' tracks and the odd nodes' between vss shields
set channel      {shield 0 2 4 6 shield 1 3 5 7 shield}
set line_width   0.2
set track_gap    0.3
set shield_gap   0.6

# input pairs: column and {left node, right node}; the latch takes its column. A right tap runs
# over its column's tilt unit and a left one over the starver, so that of each parity one node
# crosses a tp unit, one a tn unit and two a starver.
set pairs        {1 {0 1} 2 {3 2} 4 {6 7} 7 {5 4}}
set latch_column 7
set latch_half   7.5
set latch_rail   1.3
set latch_row    1.8
set slot_pair    1.55

set rail_width   0.44
set gap          0.4
set drain_gap    0.6

# bias lines, offset from the centre of XNS (upper set) and of the gate capacitors (lower set)
set bias_lines   {ibn 1.6 tp 0.8 ibn 0 tn -0.8 ibn -1.6}

# tie corridor: tap columns from this far right of a stage column's centre, at this spacing
set corridor     3.2
set corridor_step 0.6
set tie_pitch    1.2
# strips from the top, and each strip's tap slot in the left and right corridors (0 next to the
# strips' ends). A corridor's outer slots carry more fringe to the substrate and the well than its
# inner ones, so every strip takes one outer slot at most and each parity two in all.
set tie_order    {0 1 3 2}
set tie_left     {1 0 2 3}
set tie_right    {0 2 3 1}
set tie_first    1

# ---- device helpers ----------------------------------------------------------------------------

set plain {nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}

proc model {kind} {
    return [expr {$kind eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
}

# A device with its channel along y (orient 90: drain up; 270: drain down) or along x (orient 0),
# and its gate contact on the side given.
proc place {inst kind w l x y orient side} {
    global plain
    set ::side($inst) $side
    set contact [dict get {
        90,right topc 90,left botc 270,left topc 270,right botc 0,top topc 0,bottom botc
        h,top topc h,bottom botc
    } $orient,$side]
    draw::device $inst [model $kind] $x $y $orient w $w l $l {*}[dict merge $plain [list $contact 1]]
}

proc has {table name} {
    foreach row [rows $table] {
        if {[lindex $row 0] eq $name} {
            return 1
        }
    }
    return 0
}

proc rows {table} {
    set width [expr {[string match "*XMDN*" $table] ? 8 : 7}]
    set result {}
    for {set i 0} {$i < [llength $table]} {incr i $width} {
        lappend result [lrange $table $i [expr {$i + $width - 1}]]
    }
    return $result
}

proc size {table name field} {
    set fields [expr {[string match "*XMDN*" $table] ? {name kind w l units drain gate source}
                                                     : {name kind w l drain gate source}}]
    foreach row [rows $table] {
        if {[lindex $row 0] eq $name} {
            return [lindex $row [lsearch $fields $field]]
        }
    }
    error "no device $name"
}

# half the height of a device's diffusion with its channel along y
proc reach {l} {
    expr {$l / 2.0 + 0.34}
}

# A via stack from Metal1 to Metal3 at a point.
proc stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y 0.26 0.56
}

# Where a gate's via goes: its contact, moved out from the device so that the via's pad clears the
# drain and source contacts of a short channel.
set gate_shift 0.12

proc gate {inst} {
    global gate_shift side
    lassign [draw::at $inst G] x y
    switch -- $side($inst) {
        right  {set x [expr {$x + $gate_shift}]}
        left   {set x [expr {$x - $gate_shift}]}
        top    {set y [expr {$y + $gate_shift}]}
        bottom {set y [expr {$y - $gate_shift}]}
    }
    list [format %.3f $x] [format %.3f $y]
}

# ---- levels (y, um) ----------------------------------------------------------------------------
# The channel's bottom edge is y = 0. Every level follows from the device tables.

proc levels {} {
    global stage_devices bias_devices gap rail_width level tie_pitch tie_order
    set t $stage_devices
    channel_lines

    # NMOS, from the channel up: a substrate tie row, XNI, XNS; XNT's drain level with XNS's
    set level(sub) [expr {$level(channel) + 0.6 + $rail_width / 2.0}]
    set level(ni) [expr {$level(sub) + $rail_width / 2.0 + 0.5 + [reach [size $t XNI l]]}]
    set level(ns) [expr {$level(ni) + [reach [size $t XNI l]] + $gap + [reach [size $t XNS l]]}]
    set level(nt) [expr {$level(ns) - [size $t XNS l] / 2.0 + [size $t XNT l] / 2.0}]
    set top [expr {$level(ns) + [reach [size $t XNS l]]}]
    if {[has $t XNT]} {
        set top [expr {max($top, $level(nt) + [reach [size $t XNT l]])}]
    }
    foreach name {XMDN XMD0 XMD1} {
        set l [size $bias_devices $name l]
        set top [expr {max($top, $level(ns) - [size $t XNS l] / 2.0 + $l + 0.34 + 0.12)}]
    }
    set level(floor) [expr {$top + 0.12}]
    set level(vss) [expr {$level(floor) + $::latch_row - $::latch_rail}]
    set level(row) [expr {$level(floor) + $::latch_row}]
    set level(band_vdd) [expr {$level(row) + 0.9}]

    # PMOS, from the channel down: drains of XPI and XPR on one line
    set level(drain) -0.9
    set level(pi) [expr {$level(drain) - [size $t XPI l] / 2.0 - 0.19}]
    set level(pr) [expr {$level(drain) - [size $t XPR l] / 2.0 - 0.19}]
    set low [expr {min($level(pi) - [reach [size $t XPI l]], $level(pr) - [reach [size $t XPR l]])}]
    set l_cg [size $bias_devices XCGN l]
    set level(cg) [expr {$level(drain) + 0.19 - [reach $l_cg]}]
    set low [expr {min($low, $level(cg) - [reach $l_cg])}]
    set level(vdd) [expr {$low - 0.6}]
    set level(well_top) [expr {$level(drain) + 0.6}]

    # bias lines: the upper set across the starver and tilt gates and the diodes, the lower set
    # across the gate capacitors; tp and tn each between two ibn lines
    foreach {net offset} $::bias_lines {
        lappend level(upper_$net) [expr {$level(ns) + $offset}]
        lappend level(lower_$net) [expr {$level(cg) + $offset}]
    }
    set level(rel) $level(pr)

    # the long PMOS below the vdd rail (master area), the ties below the well (stage columns)
    set level(strips) [expr {$level(vdd) - $rail_width / 2.0 - 0.5}]
    set level(well_bottom) [expr {$level(vdd) - $rail_width / 2.0 - 0.31}]
    set level(tie0) [expr {$level(well_bottom) - 1.4}]
}

# y of each channel line, and the channel's height
proc channel_lines {} {
    global channel line_width track_gap shield_gap level line_y
    set y 0
    set last ""
    set shields 0
    foreach line $channel {
        if {$last ne ""} {
            set y [expr {$y + (($last eq "shield" || $line eq "shield") ? $shield_gap : $track_gap)}]
        }
        set name [expr {$line eq "shield" ? "shield[incr shields]" : $line}]
        set line_y($name) [expr {$y + $line_width / 2.0}]
        set y [expr {$y + $line_width}]
        set last $line
    }
    set level(channel) $y
}

proc track_y {node} {
    global line_y
    return $line_y($node)
}

# ---- one stage ---------------------------------------------------------------------------------
# Stage k in its column; k is "dummy" for the end columns, whose devices are tied to the rails.
# Columns are alike but for the tilt gate's line and the node taps.

proc stage_x {a} {
    global stage_devices drain_gap gate_shift
    set t $stage_devices
    set w_ns [size $t XNS w]
    set w_nt [expr {[has $t XNT] ? [size $t XNT w] : 0}]
    set width [expr {0.55 + $w_ns + $drain_gap + $w_nt + 0.55}]
    set x(ns) [expr {$a - $width / 2.0 + 0.55 + $w_ns / 2.0}]
    set x(nt) [expr {$x(ns) + $w_ns / 2.0 + $drain_gap + $w_nt / 2.0}]
    set x(ni) $x(ns)
    set x(in) [expr {$x(ni) + [size $t XNI w] / 2.0 + 0.22 + $gate_shift}]
    set x(out) [expr {$x(in) - 1.2}]
    set x(pi) [expr {$x(in) - [size $t XPI w] / 2.0 - 0.22 - $gate_shift}]
    set x(pr) [expr {$x(pi) - [size $t XPI w] / 2.0 - 0.54 - [size $t XPR w] / 2.0}]
    set x(pair) [expr {$x(in) - 0.55}]
    return [array get x]
}

proc stage {column k} {
    global stage_devices pitch level
    set t $stage_devices
    set a [expr {$column * $pitch}]
    set tag [expr {$k eq "dummy" ? "d$column" : $k}]
    array set x [stage_x $a]

    place XNI$tag nmos [size $t XNI w] [size $t XNI l] $x(ni) $level(ni) 270 right
    place XNS$tag nmos [size $t XNS w] [size $t XNS l] $x(ns) $level(ns) 270 left
    if {[has $t XNT]} {
        place XNT$tag nmos [size $t XNT w] [size $t XNT l] $x(nt) $level(nt) 270 right
    }
    place XPI$tag pmos [size $t XPI w] [size $t XPI l] $x(pi) $level(pi) 90 right
    if {[has $t XPR]} {
        place XPR$tag pmos [size $t XPR w] [size $t XPR l] $x(pr) $level(pr) 90 left
    }

    # pull-down: XNI's source up to XNS's drain, the drains joined, sources up to vss
    draw::wire metal1 0.2 $x(ni) [draw::y XNI$tag S] $x(ni) [draw::y XNS$tag D]
    draw::wire metal1 0.3 $x(ns) [draw::y XNS$tag S] $x(ns) $level(vss)
    if {[has $t XNT]} {
        set y [draw::y XNS$tag D]
        draw::wire metal1 0.2 [draw::x XNS$tag D] $y [draw::x XNT$tag D] $y
        draw::wire metal1 0.3 $x(nt) [draw::y XNT$tag S] $x(nt) $level(vss)
    }

    # pull-up: drains on one line, sources down to vdd
    draw::wire metal1 0.3 $x(pi) [draw::y XPI$tag S] $x(pi) $level(vdd)
    if {[has $t XPR]} {
        draw::wire metal1 0.2 $x(pr) $level(drain) $x(pi) $level(drain)
        draw::wire metal1 0.2 $x(pr) [draw::y XPR$tag S] $x(pr) $level(vdd)
    }

    if {$k eq "dummy"} {
        dummy_ties $tag $x(out)
        return
    }

    # gates on the bias lines and on rel
    stack [lindex [gate XNS$tag] 0] [lindex $level(upper_ibn) 1]
    if {[has $t XNT]} {
        set tilt [expr {$k % 2 ? "tn" : "tp"}]
        stack [lindex [gate XNT$tag] 0] $level(upper_$tilt)
    }
    if {[has $t XPR]} {
        stack [lindex [gate XPR$tag] 0] $level(rel)
    }

    # in: XPI's and XNI's gates
    set previous [expr {($k + 7) % 8}]
    draw::via1 {*}[gate XPI$tag]
    draw::via1 {*}[gate XNI$tag]
    draw::wire metal2 0.2 $x(in) [draw::y XPI$tag G] $x(in) [draw::y XNI$tag G]
    draw::via2 $x(in) [track_y $previous]

    # out: the PMOS drains' line, XNI's drain
    draw::wire metal1 0.2 $x(out) $level(drain) $x(pi) $level(drain)
    draw::via1 $x(out) $level(drain)
    draw::via1 $x(out) [draw::y XNI$tag D]
    draw::wire metal2 0.2 $x(out) $level(drain) $x(out) [draw::y XNI$tag D]
    draw::via2 $x(out) [track_y $k]
}

# Every device of an end column on its rail, NMOS to vss and PMOS to vdd. The sources are on the
# rails already; a via on each gate and on the drains that the stage wiring leaves apart, the vias
# of a device joined on Metal2 and run to its rail.
proc dummy_ties {tag x_out} {
    global level stage_devices
    foreach row [rows $stage_devices] {
        lassign $row name kind
        set inst $name$tag
        set rail [expr {$kind eq "nmos" ? "vss" : "vdd"}]
        set pins [list [gate $inst]]
        if {$name in {XNI XNS}} {
            lappend pins [draw::at $inst D]
        }
        if {$name eq "XPI"} {
            lappend pins [list $x_out $level(drain)]
        }
        set x1 Inf
        set x2 -Inf
        set y1 Inf
        set y2 -Inf
        foreach pin $pins {
            lassign $pin x y
            draw::via1 $x $y
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
            set y1 [expr {min($y1, $y)}]
            set y2 [expr {max($y2, $y)}]
        }
        set bus [lindex $pins 0 0]
        set y_rail $level($rail)
        draw::rect metal2 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        draw::via1 $bus $y_rail
        draw::wire metal2 0.3 $bus $y_rail $bus [lindex $pins 0 1]
    }
    draw::wire metal1 0.2 $x_out $level(drain) [draw::x XPI$tag D] $level(drain)
}

# ---- channel -----------------------------------------------------------------------------------
# The eight node tracks run the row's full length, so that every node has the same wire and the
# same taps whatever the stage order. Even and odd nodes lie in two groups, each between vss
# shields: a track's neighbours are nodes of its own parity, which move with it both in the common
# fall after release and in the growing pi mode, and the two groups are mirror images.

proc channel {x1 x2 xs1 xs2} {
    global line_width line_y level rail_width
    foreach name [array names line_y] {
        if {[string match shield* $name]} {
            draw::wire metal3 $line_width $xs1 $line_y($name) $xs2 $line_y($name)
        } else {
            draw::wire metal3 $line_width $x1 $line_y($name) $x2 $line_y($name)
        }
    }

    # shields and the substrate tie row above the channel to vss at both ends
    foreach x [list [expr {$xs1 + 0.2}] [expr {$xs2 - 0.2}]] {
        foreach name [array names line_y shield*] {
            draw::via2 $x $line_y($name)
        }
        draw::wire metal2 0.2 $x $line_y(shield1) $x $level(vss)
        draw::via1 $x $level(vss)
        draw::via1 $x $level(sub)
    }
}

# ---- ties --------------------------------------------------------------------------------------
# Four rppd strips along the row under the PMOS, alike and with the same ends. Each end leaves
# through a Metal1 step outward to its slot, clear of the strips; every tap runs from the deepest
# strip's level up to the channel's top edge, so that all taps have the same length and the same
# neighbours along it.

proc ties {} {
    global tie_size tie_order tie_left tie_right tie_first pitch corridor corridor_step tie_pitch level
    set strips [llength $tie_order]
    set x_left [expr {$tie_first * $pitch + $corridor + $strips * $corridor_step}]
    set y_floor [expr {$level(tie0) - ($strips - 1) * $tie_pitch}]
    for {set i 0} {$i < $strips} {incr i} {
        set tie [lindex $tie_order $i]
        set inst XT$tie
        set y [expr {$level(tie0) - $i * $tie_pitch}]
        tie_strip $inst $x_left $y
        if {$i == 0} {
            set reach [expr {[draw::x $inst R2] - [draw::x $inst R1]}]
            set x_right_tap [expr {($tie_first + 5) * $pitch + $corridor}]
            set spare [expr {$x_right_tap - ($x_left + $reach) - 0.45}]
            if {$spare < 0} {
                error "ties: the strip's right end overruns its corridor by [expr {-$spare}] um"
            }
        }
        foreach pin {R1 R2} node [list $tie [expr {$tie + 4}]] side {-1 1} {
            lassign [draw::at $inst $pin] xh yh
            if {$side < 0} {
                set x [expr {$xh - ([lindex $tie_left $i] + 1) * $corridor_step}]
            } else {
                set x [expr {$x_right_tap + [lindex $tie_right $i] * $corridor_step}]
            }
            draw::wire metal1 0.2 $xh $yh $x $yh
            draw::via1 $x $yh
            draw::wire metal2 0.2 $x $y_floor $x $level(channel)
            draw::via2 $x [track_y $node]
        }
    }
}

# An rppd strip with its body along x, R1 at the left end.
proc tie_strip {inst x_left y} {
    global tie_size
    select clear
    box values 0 0 0 0
    magic::gencell sg13g2::rppd draw_new w [dict get $tie_size w] l [dict get $tie_size l] guard 0 bar 0 vias 0
    set def [instance list celldef draw_new]
    select cell draw_new
    delete
    set found [draw::cell_terminals_rppd $def]
    # turned so that R1 lies at the left end
    lassign [dict get $found R1] x1 y1
    lassign [dict get $found R2] x2 y2
    set orient [expr {$y1 < $y2 ? 90 : 270}]
    lassign [draw::turn $orient $x1 $y1] tx ty
    set ox [expr {$x_left - $tx}]
    set oy [expr {$y - $ty}]
    select clear
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $ox $oy
    identify $inst
    select clear
    dict for {name xy} $found {
        lassign [draw::turn $orient {*}$xy] px py
        set ::draw::pin($inst,$name) [list [format %.3f [expr {$ox + $px}]] [format %.3f [expr {$oy + $py}]]]
    }
}

proc draw::cell_terminals_rppd {def} {
    set found {}
    select top cell
    edit
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    identify draw_probe
    foreach name {R1 R2} {
        select top cell
        edit
        select cell draw_probe
        edit
        box values 9999 9999 9999 9999
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 9999 && $y1 == 9999} {
            error "draw::cell_terminals_rppd: no $name in $def"
        }
        lappend found $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select top cell
    edit
    select cell draw_probe
    delete
    return $found
}

# ---- input pairs -------------------------------------------------------------------------------
# Each pair's two taps leave the channel at the latch's input pitch and run up to the band's floor.
# Where the latch sits they end there as qa and qb; elsewhere a copy of the latch's input stage
# (same devices, gate drops and tail, drains on vdd, tail gate on vss) loads them.

proc pair_centre {column} {
    global pitch
    array set x [stage_x [expr {$column * $pitch}]]
    expr {$x(pair) + $::slot_pair}
}

proc pair {column left right} {
    global slot_pair level pair_devices latch_column plain
    set a [pair_centre $column]
    foreach node [list $left $right] x [list [expr {$a - $slot_pair}] [expr {$a + $slot_pair}]] {
        draw::wire metal2 0.2 $x 0 $x $level(floor)
        draw::via2 $x [track_y $node]
    }
    if {$column == $latch_column} {
        draw::port qa metal2 [expr {$a - $slot_pair}] [expr {$level(floor) + 0.1}]
        draw::port qb metal2 [expr {$a + $slot_pair}] [expr {$level(floor) + 0.1}]
        return
    }

    set row $level(row)
    set w [size $pair_devices XD w]
    set l [size $pair_devices XD l]
    set nf 2
    set tail XDT$column
    draw::device $tail sg13_lv_nmos $a $row 0 w [expr {double([size $pair_devices XDT w]) / $nf}] \
        l [size $pair_devices XDT l] {*}[dict merge $plain [list nf $nf]]
    foreach side {-1 1} orient {0 h} finger {D0 D2} node [list $left $right] {
        set inst XD$node
        draw::device $inst sg13_lv_nmos [expr {$a + $side * $slot_pair}] $row $orient w $w l $l \
            {*}[dict merge $plain {botc 1}]

        # gate drop to the floor, as the latch's
        lassign [draw::at $inst G] x y
        set drop [expr {$y - 0.25}]
        draw::rect metal1 [expr {$x - 0.15}] [expr {$y + 0.08}] [expr {$x + 0.15}] $drop
        draw::via1 $x $drop
        draw::wire metal2 0.2 $x $drop $x [expr {$level(floor) + 0.1}]

        # source to the tail finger, drain up to vdd
        draw::wire metal1 0.2 [draw::x $inst S] $row [draw::x $tail $finger] $row
        draw::wire metal1 0.2 [draw::x $inst D] $row [draw::x $inst D] $level(band_vdd)
        draw::via1 [draw::x $tail $finger] $row
    }
    draw::wire metal2 0.2 [draw::x $tail D0] $row [draw::x $tail D2] $row

    # tail source and gates on vss
    set y [expr {$row - 0.6}]
    draw::wire metal1 0.16 $a $row $a $level(vss)
    foreach finger {-0.255 0.255} {
        draw::wire poly 0.13 [expr {$a + $finger}] [expr {$row - 0.25}] [expr {$a + $finger}] $y
    }
    draw::rect poly [expr {$a - 0.32}] [expr {$y - 0.15}] [expr {$a + 0.32}] [expr {$y + 0.15}]
    draw::square pc $a $y 0.16
    draw::square metal1 $a $y 0.3
}

# ---- masters -----------------------------------------------------------------------------------
# Right of the row: the diodes in the NMOS band, drains down and level with the starvers' drains;
# the gate capacitors in the PMOS band; the long PMOS (XMDP, XC0, XC1) below the vdd rail, XC0 and
# XC1 side by side with their gates joined between them and one XMDP unit outside each.

proc masters {x0} {
    global bias_devices level diode_plan cap_plan stage_devices
    set t $bias_devices
    set y_drain [expr {$level(ns) - [size $stage_devices XNS l] / 2.0}]

    # diodes: drain to its gate contact, source up to vss, gate on its line
    set x $x0
    set previous 0
    set i 0
    foreach name $diode_plan {
        set w [size $t $name w]
        set l [size $t $name l]
        set x [expr {$x + ($previous > 0 ? $previous / 2.0 + 0.55 + 0.6 + $w / 2.0 : $w / 2.0)}]
        set previous $w
        set inst ${name}_[incr count($name)]
        set net [size $t $name drain]
        place $inst nmos $w $l $x [expr {$y_drain + $l / 2.0}] 270 right
        lassign [draw::at $inst D] xd yd
        set xg [lindex [gate $inst] 0]
        draw::rect metal1 [expr {$x + $w / 2.0 - 0.4}] [expr {$yd - 0.13}] [expr {$xg + 0.08}] [expr {$yd + 0.6}]
        draw::wire metal1 0.3 $x [draw::y $inst S] $x $level(vss)
        set y [lindex $level(upper_$net) [expr {$net eq "ibn" ? 1 : 0}]]
        stack $xg $y
    }
    set x_diodes [expr {$x + $previous / 2.0 + 0.55}]

    # gate capacitors: source and drain to vdd, gate on its lower line
    set x $x0
    set previous 0
    foreach name $cap_plan {
        set w [size $t $name w]
        set l [size $t $name l]
        set x [expr {$x + ($previous > 0 ? $previous / 2.0 + 0.55 + 0.6 + $w / 2.0 : $w / 2.0)}]
        set previous $w
        set inst ${name}_[incr count($name)]
        set net [size $t $name gate]
        place $inst pmos $w $l $x $level(cg) 90 right
        set x_left [expr {$x - $w / 2.0 - 0.3}]
        draw::wire metal1 0.3 $x [draw::y $inst S] $x $level(vdd)
        draw::wire metal1 0.2 $x [draw::y $inst D] $x_left [draw::y $inst D] $x_left $level(vdd)
        set y [lindex $level(lower_$net) [expr {$net eq "ibn" ? 1 : 0}]]
        stack [lindex [gate $inst] 0] $y
    }
    set x_caps [expr {$x + $previous / 2.0 + 0.55}]
    set x_end [expr {max($x_diodes, $x_caps)}]

    # long PMOS: strips from the top XMDP, XC0, XC1, XMDP, channels along x, sources at the left
    # (orient h), every strip starting at one x; the gates face the XC0/XC1 boundary
    set l_c [size $t XC0 l]
    set x_start [expr {$x_end - 0.8 - $l_c - 0.68}]
    set ibp_x [expr {$x_start + 1.0}]
    set y $level(strips)
    set ys {}
    foreach {inst name side} {XMDP_1 XMDP bottom XC0 XC0 bottom XC1 XC1 top XMDP_2 XMDP top} {
        set w [size $t $name w]
        set l [size $t $name l]
        set y_centre [expr {$y - ($side eq "top" ? 0.6 : 0) - $w / 2.0}]
        place $inst pmos $w $l [expr {$x_start + $l / 2.0 + 0.34}] $y_centre h $side
        set y [expr {$y - $w - 0.6 - 0.5}]
        lappend ys [draw::y $inst S]
        lassign [gate $inst] xg yg
        set y_gate($inst) $yg
        draw::via1 $ibp_x $yg
        lassign [draw::at $inst D] xd yd
        if {$name eq "XMDP"} {
            # diode: drain to the gate strip's end
            draw::rect metal1 [expr {$xd - 0.1}] $yd [expr {$xd - 0.6}] $yg
        } else {
            set net [size $t $name drain]
            set x_tap [expr {$x_end + ($net eq "tp" ? 0.3 : 0.9)}]
            draw::wire metal1 0.2 $xd $yd $x_tap $yd
            draw::via1 $x_tap $yd
            draw::wire metal2 0.2 $x_tap $yd $x_tap [lindex $level(lower_$net) 0]
            draw::via2 $x_tap [lindex $level(lower_$net) 0]
        }
    }
    # the XC gates joined between the strips; every ibp gate on one Metal2 line
    draw::wire metal1 0.3 $ibp_x [expr {$y_gate(XC0) - 0.1}] $ibp_x [expr {$y_gate(XC1) + 0.1}]
    draw::wire metal2 0.2 $ibp_x $y_gate(XMDP_1) $ibp_x $y_gate(XMDP_2)
    draw::port ibp metal2 $ibp_x $y_gate(XMDP_2)

    # sources: one Metal1 bar left of the strips, up to the vdd rail
    set x_source [expr {$x_start - 0.5}]
    foreach inst {XMDP_1 XC0 XC1 XMDP_2} {
        draw::wire metal1 0.2 [draw::x $inst S] [draw::y $inst S] $x_source [draw::y $inst S]
    }
    draw::wire metal1 0.3 $x_source [tcl::mathfunc::min {*}$ys] $x_source $level(vdd)
    set level(strips_bottom) [expr {$y - 0.3}]
    return [list $x0 $x_end]
}

# ---- drawing -----------------------------------------------------------------------------------

proc build {} {
    global pitch order columns pairs latch_column latch_half rail_width level gds bias_lines

    load ring
    box values 0 0 0 0
    levels

    set left [expr {-$pitch / 2.0}]
    set right [expr {($columns - 0.5) * $pitch}]

    # stages and dummies
    stage 0 dummy
    for {set c 1} {$c <= [llength $order]} {incr c} {
        stage $c [lindex $order [expr {$c - 1}]]
    }
    stage [expr {$columns - 1}] dummy

    channel [expr {$left + $pitch}] [expr {$right - $pitch}] [expr {$left - 0.8}] [expr {$right + 0.8}]
    foreach {column nodes} $pairs {
        pair $column {*}$nodes
    }
    ties

    lassign [masters [expr {$right + 1.6}]] x_masters x_end

    # bias lines: the upper set from the first stage to the spines, the lower set over the gate
    # capacitors; a spine a net joins them, the ibn spine between the others; tp and tn end
    # together at the edge, so that each crosses the other's spine
    set x_first [expr {$pitch / 2.0}]
    set x_spine [dict create tp [expr {$x_end + 1.5}] ibn [expr {$x_end + 2.1}] tn [expr {$x_end + 2.7}]]
    set x_edge [expr {$x_end + 3.4}]
    foreach {net offset} $bias_lines {
        set spine [dict get $x_spine $net]
        set y_upper [expr {$level(ns) + $offset}]
        set y_lower [expr {$level(cg) + $offset}]
        set end [expr {$net eq "ibn" ? $spine : $x_edge - 0.1}]
        draw::wire metal3 0.2 $x_first $y_upper $end $y_upper
        draw::wire metal3 0.2 [expr {$x_masters - 0.5}] $y_lower $end $y_lower
        draw::via2 $spine $y_upper
        draw::via2 $spine $y_lower
    }
    foreach net {ibn tp tn} {
        set spine [dict get $x_spine $net]
        set ys [concat $level(upper_$net) $level(lower_$net)]
        draw::wire metal2 0.2 $spine [tcl::mathfunc::min {*}$ys] $spine [tcl::mathfunc::max {*}$ys]
    }
    draw::port tp metal3 [expr {$x_edge - 0.2}] [lindex $level(upper_tp) 0]
    draw::port tn metal3 [expr {$x_edge - 0.2}] [lindex $level(upper_tn) 0]
    draw::port ibn metal2 [dict get $x_spine ibn] [lindex $level(upper_ibn) 1]

    # rel along the reset pull-ups' gates
    set x_rel [expr {$left - 1.4}]
    draw::wire metal3 0.2 $x_rel $level(rel) [expr {($columns - 1.5) * $pitch + 1.0}] $level(rel)
    draw::port rel metal3 [expr {$x_rel + 0.1}] $level(rel)

    # rails: vss at the top, whose substrate ties stop where the latch's own tie row goes, and a
    # tie row above the channel; vdd with well ties under the PMOS
    set x_start [expr {$left - 2.4}]
    set latch_x [pair_centre $latch_column]
    set notch1 [expr {$latch_x - $latch_half - 0.3}]
    set notch2 [expr {$latch_x + $latch_half + 0.3}]
    draw::tie_row substrate $x_start $notch1 $level(vss) $rail_width
    draw::tie_row substrate $notch2 $x_edge $level(vss) $rail_width
    draw::wire metal1 $rail_width $notch1 $level(vss) $notch2 $level(vss)
    draw::tie_row substrate [expr {$left - 1.2}] [expr {$right + 1.2}] $level(sub) $rail_width
    draw::tie_row well [expr {$x_start + 0.3}] [expr {$x_edge - 0.3}] $level(vdd) $rail_width
    draw::rect nwell $x_start $level(well_bottom) $x_edge $level(well_top)
    draw::rect nwell [expr {$x_masters - 1.0}] $level(strips_bottom) $x_edge $level(well_bottom)

    # the band's vdd line over the input pairs on each side of the notch, fed from the vdd rail at
    # that end of the row
    foreach side {left right} strap [list [expr {$left - 2.0}] [expr {$right + 0.9}]] {
        set reach {}
        foreach {column nodes} $pairs {
            set x [pair_centre $column]
            if {$column != $latch_column && ($x < $latch_x) == ($side eq "left")} {
                lappend reach [expr {$x + ($side eq "left" ? 2.2 : -2.2)}]
            }
        }
        if {[llength $reach] == 0} continue
        set end [tcl::mathfunc::[expr {$side eq "left" ? "max" : "min"}] {*}$reach]
        draw::wire metal1 0.3 $strap $level(band_vdd) $end $level(band_vdd)
        draw::via1 $strap $level(vdd)
        draw::via1 $strap $level(band_vdd)
        draw::wire metal2 0.3 $strap $level(vdd) $strap $level(band_vdd)
    }

    # ports
    draw::port vss metal1 [expr {$x_start + 0.3}] $level(vss)
    draw::port vdd metal1 [expr {$x_start + 0.6}] $level(vdd)

    select top cell
    set errors [draw::drc_errors]
    puts "ring: Magic DRC errors $errors"
    file mkdir [file dirname $gds]
    gds write $gds
    puts "ring: wrote $gds"
}

if {[catch build message]} {
    puts stderr "ring: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
