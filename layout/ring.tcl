# ----------------------------------------------------------------------------------------------
# ring.tcl: eight starved NAND stages in one row
# ----------------------------------------------------------------------------------------------
# Run by `make layout` in Magic with the kit's sg13g2 technology; writes build/gds/ring.gds.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set gds [file join [file dirname $here] build gds ring.gds]

# ---- devices (as in cells/ring.spice) -----------------------------------------------------------
# fingers: parallel single-finger devices side by side. Stage nets: out is the stage's node, in
# the node before it, far the node four stages on, bias its starver gate (ibn; tp in stage 0, tn in
# stage 1); sp, x and sn are the stage's own. The tie XT is drawn in stages 0 to 3 only.

#   name  kind  w      l     fingers  drain  gate  source
set stage_devices {
    XT    nmos  0.3    1     1        out    rel   far
    XNI   nmos  2      0.2   1        out    in    x
    XNR   nmos  1      0.13  1        x      rel   sn
    XNS   nmos  4      4     1        sn     bias  vss
    XPI   pmos  1      1     1        out    in    sp
    XPR   pmos  0.3    0.2   1        out    rel   vdd
    XPS   pmos  1      10    2        sp     ibp   vdd
    XCG   pmos  4      4     1        vdd    bias  vdd
}

# master diodes and the stage-0/1 copies
set bias_devices {
    MDN   nmos  4      4     2        ibn    ibn   vss
    MD0   nmos  4      4     1        tp     tp    vss
    MD1   nmos  4      4     1        tn     tn    vss
    MDP   pmos  1      10    2        ibp    ibp   vdd
    XC0   pmos  0.75   10    1        tp     ibp   vdd
    XC1   pmos  0.75   10    1        tn     ibp   vdd
}

# the latch's input stage, copied as the dummy load of the six other nodes
set pair_devices {
    XD    nmos  0.5    0.3   1        vdd    in    tail
    XDT   nmos  1      0.13  2        tail   vss   vss
}

# ---- floor plan (um) ---------------------------------------------------------------------------
# One column a stage, PMOS below the node channel and NMOS above it; the band above the NMOS holds
# the dummy input pairs and leaves a notch for the latch, whose inputs are at its bottom edge.

set pitch        6.0
set order        {5 6 7 0 1 2 3 4}
set columns      [expr {[llength $order] + 2}]

# column-relative slots of the M2 taps through the channel
set slot_in      0.36
set slot_out    -0.84
set slot_link   [expr {($slot_in + $slot_out) / 2.0}]
set slot_pair    1.55
set tie_reach    2.54

# channel (Metal3), from the bottom: the even nodes' tracks and the odd nodes' between vss shields
set channel      {shield 0 2 4 6 shield 1 3 5 7 shield}
set line_width   0.2
set track_gap    0.3
set shield_gap   0.6

# input pairs: column and {left node, right node}; the latch takes its column. Stages 0 and 1
# (columns 4 and 5) host none, so that nothing near their starvers' gates differs.
set pairs        {1 {1 0} 2 {3 2} 3 {7 6} 7 {5 4}}
set latch_column 7
set latch_half   7.5
set latch_rail   1.3
set latch_row    1.8

set rail_width   0.44
set gap          0.4

# bias lines, offset from the centre of XNS and of XCG
set bias_lines   {ibn 1.6 tp 0.8 ibn 0 tn -0.8 ibn -1.6}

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
    } $orient,$side]
    draw::device $inst [model $kind] $x $y $orient w $w l $l {*}[dict merge $plain [list $contact 1]]
}

proc size {table name field} {
    foreach {n kind w l fingers drain gate source} $table {
        if {$n eq $name} {
            return [set $field]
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
# The channel's bottom edge is y = 0. Every level follows from the device table.

proc levels {} {
    global stage_devices gap level
    set t $stage_devices
    channel_lines

    # NMOS, from the channel up
    set level(tie) [expr {$level(channel) + 0.6 + 0.52}]
    set level(ni) [expr {$level(tie) + 0.33 + $gap + [reach [size $t XNI l]]}]
    set level(nr) [expr {$level(ni) + [reach [size $t XNI l]] + $gap + [reach [size $t XNR l]]}]
    set level(ns) [expr {$level(nr) + [reach [size $t XNR l]] + $gap + [reach [size $t XNS l]]}]
    set level(floor) [expr {$level(ns) + [reach [size $t XNS l]] + 0.12}]
    set level(vss) [expr {$level(floor) + $::latch_row - $::latch_rail}]
    set level(row) [expr {$level(floor) + $::latch_row}]
    set level(band_vdd) [expr {$level(row) + 0.9}]

    # PMOS, from the channel down: drains of XPI and XPR on one line
    set level(drain) -0.9
    set level(pi) [expr {$level(drain) - [size $t XPI l] / 2.0 - 0.19}]
    set level(pr) [expr {$level(drain) - [size $t XPR l] / 2.0 - 0.19}]
    set low [expr {min($level(pi) - [reach [size $t XPI l]], $level(pr) - [reach [size $t XPR l]])}]
    set level(ps) [expr {$low - $gap - 0.1 - [reach [size $t XPS l]]}]
    set level(vdd) [expr {$level(ps) - [reach [size $t XPS l]] - 0.6}]
    set level(cg) [expr {$level(vdd) - 0.6 - [reach [size $t XCG l]]}]
    set level(well_top) [expr {$level(drain) + 0.15 + 0.31}]
    set level(well_bottom) [expr {$level(cg) - [reach [size $t XCG l]] - 0.31}]

    # bias lines across the starver gates (XNS) and the gate capacitors (XCG): tp and tn each
    # between two ibn lines, the middle ibn line the one that the gates take
    foreach {net offset} $::bias_lines {
        if {$net ne "ibn" || $offset == 0} {
            set level(top_$net) [expr {$level(ns) + $offset}]
            set level(bottom_$net) [expr {$level(cg) + $offset}]
        }
    }
    set level(ibp) $level(ps)

    # rel for XNR and the ties, below XNI, clear of the bias lines
    set level(reln) [expr {$level(tie) - [size $t XT w] / 2.0 - 0.22 - $::gate_shift}]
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

proc stage {column k} {
    global stage_devices pitch slot_in slot_out slot_link tie_reach level
    set t $stage_devices
    set a [expr {$column * $pitch}]
    set tag [expr {$k eq "dummy" ? "d$column" : $k}]

    # placement: the gates of XNI and XPI on the in slot, XNR's gate on the link slot
    set w_ni [size $t XNI w]
    set w_pi [size $t XPI w]
    set w_pr [size $t XPR w]
    set w_ps [size $t XPS w]
    set reach_gate [expr {0.22 + $::gate_shift}]
    set x_ni [expr {$a + $slot_in - $w_ni / 2.0 - $reach_gate}]
    set x_nr [expr {$a + $slot_link - [size $t XNR w] / 2.0 - $reach_gate}]
    set x_ns $a
    set x_pi [expr {$a + $slot_in - $w_pi / 2.0 - $reach_gate}]
    set x_pr [expr {$x_pi - $w_pi / 2.0 - 0.54 - $w_pr / 2.0}]
    set x_ps [expr {$x_pr + 0.45 + $w_ps / 2.0}]
    set x_cg $a
    if {$a + [size $t XNS w] / 2.0 + 0.22 < $a + $::slot_pair + 0.6} {
        error "stage: XNS's gate contact falls on the pair slot"
    }

    foreach name {XNI XNR XNS} x [list $x_ni $x_nr $x_ns] y [list $level(ni) $level(nr) $level(ns)] {
        place $name$tag nmos [size $t $name w] [size $t $name l] $x $y 270 right
    }
    place XPI$tag pmos $w_pi [size $t XPI l] $x_pi $level(pi) 90 right
    place XPR$tag pmos $w_pr [size $t XPR l] $x_pr $level(pr) 90 left
    set fingers {}
    for {set i 0} {$i < [size $t XPS fingers]} {incr i} {
        set side [expr {$i % 2 ? "left" : "right"}]
        place XPS${tag}_$i pmos $w_ps [size $t XPS l] [expr {$x_ps + $i * ($w_ps + 0.44)}] $level(ps) 90 $side
        lappend fingers XPS${tag}_$i
    }
    place XCG$tag pmos [size $t XCG w] [size $t XCG l] $x_cg $level(cg) 270 right

    # pull-down stack: XNI, XNR, XNS and vss
    set x [draw::x XNR$tag D]
    draw::wire metal1 0.2 $x [draw::y XNI$tag S] $x [draw::y XNR$tag D]
    draw::wire metal1 0.2 $x [draw::y XNR$tag S] $x [draw::y XNS$tag D]
    draw::wire metal1 0.3 $x_ns [draw::y XNS$tag S] $x_ns $level(vss)

    # pull-up: XPR and XPI drains, XPI on the starvers, sources to vdd
    draw::wire metal1 0.2 $x_pr $level(drain) $x_pi $level(drain)
    # the fingers' drains are joined just under XPI's source, clear of both devices' gate contacts
    set y_sp [expr {[draw::y XPI$tag S] - 0.22}]
    draw::wire metal1 0.2 $x_pi [draw::y XPI$tag S] $x_pi $y_sp
    draw::wire metal1 0.2 [draw::x [lindex $fingers 0] D] $y_sp [draw::x [lindex $fingers end] D] $y_sp
    foreach finger $fingers {
        draw::wire metal1 0.2 [draw::x $finger D] [draw::y $finger D] [draw::x $finger D] $y_sp
    }
    foreach finger $fingers {
        draw::wire metal1 0.2 [draw::x $finger S] [draw::y $finger S] [draw::x $finger S] $level(vdd)
    }
    draw::wire metal1 0.2 $x_pr [draw::y XPR$tag S] $x_pr $level(vdd)

    # gate capacitor: source up to vdd, drain round its left side
    set x_left [expr {$x_cg - [size $t XCG w] / 2.0 - 0.35}]
    draw::wire metal1 0.3 $x_cg [draw::y XCG$tag S] $x_cg $level(vdd)
    draw::wire metal1 0.2 $x_cg [draw::y XCG$tag D] $x_left [draw::y XCG$tag D] $x_left $level(vdd)

    if {$k eq "dummy"} {
        dummy_ties $tag $a $fingers
        return
    }

    # starver gates and their capacitor on the stage's bias line
    set bias [expr {$k == 0 ? "tp" : $k == 1 ? "tn" : "ibn"}]
    stack [lindex [gate XNS$tag] 0] $level(top_$bias)
    stack [lindex [gate XCG$tag] 0] $level(bottom_$bias)
    stack [draw::x [lindex $fingers 0] G] $level(ibp)
    draw::via1 {*}[gate XNR$tag]
    stack {*}[gate XPR$tag]

    # in: XPI's and XNI's gates
    set previous [expr {($k + 7) % 8}]
    set x [expr {$a + $slot_in}]
    draw::via1 {*}[gate XPI$tag]
    draw::via1 {*}[gate XNI$tag]
    draw::wire metal2 0.2 $x [draw::y XPI$tag G] $x [draw::y XNI$tag G]
    draw::via2 $x [track_y $previous]

    # out: XPR's and XPI's drains, XNI's drain
    set x [expr {$a + $slot_out}]
    draw::via1 $x $level(drain)
    draw::via1 $x [draw::y XNI$tag D]
    draw::wire metal2 0.2 $x $level(drain) $x [draw::y XNI$tag D]
    draw::via2 $x [track_y $k]

    # tie k <-> k+4 below XNI; its gate and XNR's on the rel line there, through Metal2 drawn in
    # every stage, so that every out and in tap has the same neighbours
    set x_t [expr {$a + $slot_link}]
    draw::via2 $x_t $level(reln) 0.26 0.56
    draw::wire metal2 0.2 $x_t $level(reln) $x_t [lindex [gate XNR$tag] 1]
    if {$k < 4} {
        place XT$tag nmos [size $t XT w] [size $t XT l] $x_t $level(tie) 0 bottom
        foreach pin {D S} reach [list -$tie_reach $tie_reach] node [list $k [expr {$k + 4}]] {
            set x [expr {$x_t + $reach}]
            draw::wire metal1 0.2 [draw::x XT$tag $pin] $level(tie) $x $level(tie)
            draw::via1 $x $level(tie)
            draw::wire metal2 0.2 $x $level(tie) $x 0
            draw::via2 $x [track_y $node]
        }
        draw::via1 {*}[gate XT$tag]
    }
}

# Every device of an end column on its rail, NMOS to vss and PMOS to vdd: a via on each net that
# the stage wiring leaves apart, joined through Metal2 to a bus down the column.
proc dummy_ties {tag a fingers} {
    global level slot_out
    set out [list [expr {$a + $slot_out}] $level(drain)]
    set finger [lindex $fingers 0]
    foreach {rail bus groups} [list \
        vss [expr {$a + 1.55}] [list [list [draw::at XNI$tag D] [draw::at XNI$tag S] [gate XNI$tag]] \
                                     [list [draw::at XNR$tag S] [gate XNR$tag]] \
                                     [list [gate XNS$tag]]] \
        vdd [expr {$a - 2.3}]  [list [list $out [draw::at XPI$tag S] [gate XPI$tag] [gate XPR$tag]] \
                                     [list [list [draw::x $finger G] $level(ps)]] \
                                     [list [gate XCG$tag]]]] {
        set low Inf
        set high -Inf
        foreach pins $groups {
            set x1 $bus
            set x2 $bus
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
            draw::rect metal2 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        set y_rail $level($rail)
        draw::via1 $bus $y_rail
        draw::wire metal2 0.3 $bus [expr {min($low, $y_rail)}] $bus [expr {max($high, $y_rail)}]
    }
}

# ---- channel -----------------------------------------------------------------------------------
# The eight node tracks run the row's full length, so that every node has the same wire and the
# same taps whatever the stage order. Even and odd nodes lie in two groups, each between vss
# shields: a track's neighbours are nodes of its own parity, which move with it both in the common
# fall after release and in the growing pi mode, and the two groups are mirror images.

proc channel {x1 x2 xs1 xs2} {
    global line_width line_y level
    foreach name [array names line_y] {
        if {[string match shield* $name]} {
            draw::wire metal3 $line_width $xs1 $line_y($name) $xs2 $line_y($name)
        } else {
            draw::wire metal3 $line_width $x1 $line_y($name) $x2 $line_y($name)
        }
    }

    # shields to vss at both ends
    foreach x [list [expr {$xs1 + 0.2}] [expr {$xs2 - 0.2}]] {
        foreach name [array names line_y shield*] {
            draw::via2 $x $line_y($name)
        }
        draw::wire metal2 0.2 $x $line_y(shield1) $x $level(vss)
        draw::via1 $x $level(vss)
    }
}

# ---- input pairs -------------------------------------------------------------------------------
# Each pair's two taps leave the channel at the latch's input pitch and run up to the band's floor.
# Where the latch sits they end there as qa and qb; elsewhere a copy of the latch's input stage
# (same devices, gate drops and tail, drains on vdd, tail gate on vss) loads them.

proc pair {column left right} {
    global pitch slot_pair level pair_devices latch_column plain
    set a [expr {$column * $pitch}]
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
    set nf [size $pair_devices XDT fingers]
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

# ---- bias devices ------------------------------------------------------------------------------
# Right of the row, one column each: the NMOS master diodes at the starvers' level, MD0 and MD1 side
# by side between the two halves of MDN; below them, at the PMOS starvers' level, the copies XC0
# and XC1 between the two halves of MDP. Each master diode has its starver's width: a diode split
# into narrower halves mirrors another current in weak inversion.

proc bias {x0} {
    global bias_devices level
    set t $bias_devices

    #   NMOS  w                 net  PMOS  w                 net
    set columns [list \
        MDNa  [size $t MDN w]   ibn  MDPa  [size $t MDP w]   ibp \
        MD0   [size $t MD0 w]   tp   XC0   [size $t XC0 w]   tp  \
        MD1   [size $t MD1 w]   tn   XC1   [size $t XC1 w]   tn  \
        MDNb  [size $t MDN w]   ibn  MDPb  [size $t MDP w]   ibp]

    set x $x0
    set previous 0
    foreach {nmos w net pmos w_pmos net_pmos} $columns {
        set x [expr {$x + ($previous > 0 ? $previous / 2.0 + 1.0 + $w / 2.0 : $w / 2.0 + 0.2)}]
        set previous $w

        # master diode: drain to its gate contact, source up to vss
        place $nmos nmos $w [size $t MDN l] $x $level(ns) 270 right
        lassign [draw::at $nmos D] xd yd
        set xg [lindex [gate $nmos] 0]
        draw::rect metal1 [expr {$x + $w / 2.0 - 0.4}] [expr {$yd - 0.13}] [expr {$xg + 0.08}] [expr {$yd + 0.6}]
        draw::wire metal1 0.3 $x [draw::y $nmos S] $x $level(vss)
        stack $xg $level(top_$net)

        # PMOS below it: source down to vdd, gate on ibp; the diode's drain to its gate contact,
        # a copy's drain up to its line beside the diodes' gate contacts
        place $pmos pmos $w_pmos [size $t MDP l] $x $level(ps) 90 right
        lassign [draw::at $pmos D] xd yd
        set xg [lindex [gate $pmos] 0]
        draw::wire metal1 0.2 $x [draw::y $pmos S] $x $level(vdd)
        stack $xg $level(ibp)
        if {$net_pmos eq "ibp"} {
            draw::rect metal1 [expr {$x + $w_pmos / 2.0 - 0.35}] [expr {$yd - 0.9}] [expr {$xg + 0.08}] [expr {$yd + 0.13}]
        } else {
            draw::via1 $xd $yd
            draw::wire metal2 0.2 $xd $yd $xd $level(top_$net_pmos)
            draw::via2 $xd $level(top_$net_pmos)
        }
    }
    return [expr {$x + $previous / 2.0 + 0.8}]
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

    set x_bias [expr {$right + 2.2}]
    set x_end [bias $x_bias]

    # bias lines: starver gates, gate capacitors (joined at the right end), ibp, rel
    set x_first [expr {$pitch / 2.0}]
    set x_last [expr {($columns - 1.5) * $pitch}]
    foreach {net offset} $bias_lines {
        set spine [expr {$x_end + [dict get {ibn 0.5 tp 1.1 tn 1.7} $net]}]
        foreach row {ns cg} {
            set y [expr {$level($row) + $offset}]
            draw::wire metal3 0.2 $x_first $y $spine $y
            draw::via2 $spine $y
        }
    }
    foreach net {ibn tp tn} {
        set spine [expr {$x_end + [dict get {ibn 0.5 tp 1.1 tn 1.7} $net]}]
        set ys {}
        foreach {name offset} $bias_lines {
            if {$name eq $net} {
                lappend ys [expr {$level(ns) + $offset}] [expr {$level(cg) + $offset}]
            }
        }
        draw::wire metal2 0.2 $spine [tcl::mathfunc::min {*}$ys] $spine [tcl::mathfunc::max {*}$ys]
        draw::wire metal3 0.2 $spine $level(top_$net) [expr {$x_end + 2.2}] $level(top_$net)
        draw::port $net metal3 [expr {$x_end + 2.1}] $level(top_$net)
    }
    set x_edge [expr {$x_end + 2.3}]
    draw::wire metal3 0.2 $x_first $level(ibp) [expr {$x_edge - 0.1}] $level(ibp)
    draw::port ibp metal3 [expr {$x_edge - 0.2}] $level(ibp)

    set x_rel [expr {$left - 1.4}]
    foreach name {reln pr} {
        draw::wire metal3 0.2 $x_rel $level($name) $x_last $level($name)
        draw::via2 $x_rel $level($name)
    }
    draw::wire metal2 0.2 $x_rel $level(pr) $x_rel $level(reln)
    draw::port rel metal3 [expr {$x_rel - 0.1}] $level(reln)

    # rails: vss at the top, whose substrate ties stop where the latch's own tie row goes; vdd with
    # well ties between the starvers and their gate capacitors
    set x_start [expr {$left - 2.4}]
    set latch_x [expr {$latch_column * $pitch}]
    set notch1 [expr {$latch_x - $latch_half - 0.3}]
    set notch2 [expr {$latch_x + $latch_half + 0.3}]
    draw::tie_row substrate $x_start $notch1 $level(vss) $rail_width
    draw::tie_row substrate $notch2 $x_edge $level(vss) $rail_width
    draw::wire metal1 $rail_width $notch1 $level(vss) $notch2 $level(vss)
    draw::tie_row well [expr {$x_start + 0.3}] [expr {$x_edge - 0.3}] $level(vdd) $rail_width
    draw::rect nwell $x_start $level(well_bottom) $x_edge $level(well_top)

    # the band's vdd line over the input pairs on each side of the notch, fed from the vdd rail at
    # that end of the row
    foreach side {left right} strap [list [expr {$left - 2.0}] [expr {$right + 1.2}]] {
        set reach {}
        foreach {column nodes} $pairs {
            set x [expr {$column * $pitch}]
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
