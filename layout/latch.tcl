# ----------------------------------------------------------------------------------------------
# latch.tcl: StrongARM and SR latch from the kit's devices
# ----------------------------------------------------------------------------------------------
# Run by `make layout` in Magic with the kit's sg13g2 technology; writes build/gds/latch.gds.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set gds [file join [file dirname $here] build gds latch.gds]

# ---- floor plan (um) ---------------------------------------------------------------------------
# NMOS row, routing channel, PMOS row; the inputs leave at the bottom edge, which faces the ring.

set row_n        0.0
set row_p        4.6
set rail_vss    -1.3
set rail_vdd     5.8
set rail_width   0.44
set edge_left   -7.5
set edge_right   7.5
set edge_bottom -1.8
set well_bottom  3.95
set well_top     6.3

# channel tracks on Metal3: each output lies between clkb and its own SR output, so that outm and
# outp see mirror-image neighbours
set track_x      1.2
set track_bit    1.7
set track_outm   2.2
set track_clkb   2.7
set track_outp   3.2
set track_bitb   3.7

# gate columns: distance from the axis
set col_pair     1.55
set col_cross    2.845
set col_pre      4.055
set col_nand_b   5.3
set col_nand_a   6.51

# gate contacts sit this far beside the gate, away from the drain's Metal2
set offset       0.2

# device parameters: contacts drawn by the script, not by the generator
set plain {nf 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}

# ---- one half ----------------------------------------------------------------------------------
# side -1 draws the left half (inp, outm, xm, bit), +1 its mirror image (inn, outp, xp, bitb).

proc half {side} {
    global row_n row_p rail_vss rail_vdd edge_right edge_bottom plain offset
    global track_x track_clkb track_outm track_outp track_bit track_bitb

    if {$side < 0} {
        lassign {0 h l D0} same flip tag finger
        lassign [list $track_outm $track_outp $track_bit $track_bitb] own other own_sr other_sr
        set input inp
    } else {
        lassign {h 0 r D2} same flip tag finger
        lassign [list $track_outp $track_outm $track_bitb $track_bit] own other own_sr other_sr
        set input inn
    }
    foreach name {col_pair col_cross col_pre col_nand_b col_nand_a} {
        set $name [expr {$side * [set ::$name]}]
    }
    set inward [expr {-$side * $offset}]

    # devices
    draw::device xmn1$tag sg13_lv_nmos $col_pair   $row_n $same w 0.5 l 0.3 {*}[dict merge $plain {botc 1}]
    draw::device xmn3$tag sg13_lv_nmos $col_cross  $row_n $same w 0.5 l 0.13 {*}$plain
    draw::device xmp5$tag sg13_lv_pmos $col_cross  $row_p $same w 0.5 l 0.13 {*}$plain
    draw::device xmp1$tag sg13_lv_pmos $col_pre    $row_p $flip w 0.3 l 0.13 {*}$plain
    draw::device xsn1$tag sg13_lv_nmos $col_nand_a $row_n $same w 0.3 l 0.13 {*}$plain
    draw::device xsn2$tag sg13_lv_nmos $col_nand_b $row_n $same w 0.3 l 0.13 {*}$plain
    draw::device xsp1$tag sg13_lv_pmos $col_nand_a $row_p $same w 0.3 l 0.13 {*}$plain
    draw::device xsp2$tag sg13_lv_pmos $col_nand_b $row_p $flip w 0.3 l 0.13 {*}$plain

    # input gate straight down to the bottom edge
    lassign [draw::at xmn1$tag G] x y
    set drop [expr {$y - 0.25}]
    draw::rect metal1 [expr {$x - 0.15}] [expr {$y + 0.08}] [expr {$x + 0.15}] $drop
    draw::via1 $x $drop
    draw::wire metal2 0.2 $x $drop $x [expr {$edge_bottom + 0.1}]
    draw::port $input metal2 $x [expr {$edge_bottom + 0.1}]

    # tail: input source to this half's tail finger
    draw::wire metal1 0.2 [draw::x xmn1$tag S] $row_n [draw::x xmt $finger] $row_n

    # xm: input drain, cross-coupled source, precharge finger
    set xn [draw::x xmn1$tag D]
    set xp [draw::x xmp34 $finger]
    draw::wire metal1 0.2 [draw::x xmn3$tag S] $row_n $xn $row_n
    draw::via1 $xn $row_n
    draw::via1 $xp $row_p
    draw::wire metal2 0.2 $xn $row_n $xn $track_x
    draw::wire metal2 0.2 $xp $track_x $xp $row_p
    draw::via2 $xn $track_x
    draw::via2 $xp $track_x
    draw::wire metal3 0.2 $xn $track_x $xp $track_x

    # output: cross-coupled drains and the precharge drain
    set out [draw::x xmn3$tag D]
    draw::wire metal1 0.2 [draw::x xmp1$tag D] $row_p $out $row_p
    draw::via1 $out $row_n
    draw::via1 $out $row_p
    draw::wire metal2 0.2 $out $row_n $out $row_p
    draw::via2 $out $own

    # cross-coupled gates joined through the channel (diffusion half-widths 0.25), on the other
    # half's output; this half's output runs to the mirror contact
    set contact [expr {$col_cross + $inward}]
    draw::wire poly 0.13 $col_cross [expr {$row_n + 0.25}] $col_cross [expr {$row_p - 0.25}]
    gate_contact $col_cross $contact $other
    draw::wire metal3 0.2 [expr {$col_nand_a + $inward}] $own [expr {-$contact}] $own

    # precharge gate on clkb
    draw::wire poly 0.13 $col_pre $track_clkb $col_pre [expr {$row_p - 0.15}]
    draw::gate_stack $col_pre $track_clkb

    # SR half: NAND of this half's output and the other half's SR output
    set contact [expr {$col_nand_b - $inward}]
    draw::wire poly 0.13 $col_nand_a [expr {$row_n + 0.15}] $col_nand_a [expr {$row_p - 0.15}]
    draw::wire poly 0.13 $col_nand_b [expr {$row_n + 0.15}] $col_nand_b [expr {$row_p - 0.15}]
    gate_contact $col_nand_a [expr {$col_nand_a + $inward}] $own
    gate_contact $col_nand_b $contact $other_sr
    draw::wire metal1 0.2 [draw::x xsn1$tag S] $row_n [draw::x xsn2$tag D] $row_n

    set sr [draw::x xsn1$tag D]
    set sr_p [draw::x xsp2$tag D]
    draw::via1 $sr $row_n
    draw::via1 $sr $row_p
    draw::wire metal2 0.2 $sr $row_n $sr $row_p
    draw::via2 $sr $own_sr
    draw::via1 $sr_p $row_p
    draw::wire metal2 0.2 $sr_p $own_sr $sr_p $row_p
    draw::via2 $sr_p $own_sr
    draw::wire metal3 0.2 [expr {$side * ($edge_right - 0.1)}] $own_sr [expr {-$contact}] $own_sr

    # sources to the rails
    draw::wire metal1 0.16 [draw::x xsn2$tag S] $row_n [draw::x xsn2$tag S] $rail_vss
    foreach inst [list xmp5$tag xmp1$tag xsp1$tag xsp2$tag] {
        draw::wire metal1 0.16 [draw::x $inst S] $row_p [draw::x $inst S] $rail_vdd
    }
}

# A gate contact beside a gate column, with a poly bridge from the column.
proc gate_contact {column x y} {
    draw::rect poly $column [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    draw::gate_stack $x $y
}

# ---- drawing -----------------------------------------------------------------------------------

proc build {} {
    global row_n row_p rail_vss rail_vdd rail_width edge_left edge_right well_bottom well_top
    global track_clkb plain gds

    load latch
    box values 0 0 0 0

    # tail and clkb precharge of xm and xp, two fingers each across the axis (w is a finger's)
    draw::device xmt   sg13_lv_nmos 0 $row_n 0 w 0.5 l 0.13 {*}[dict merge $plain {nf 2}]
    draw::device xmp34 sg13_lv_pmos 0 $row_p 0 w 0.3 l 0.13 {*}[dict merge $plain {nf 2}]

    half -1
    half 1

    # tail fingers joined over the grounded source
    draw::via1 [draw::x xmt D0] $row_n
    draw::via1 [draw::x xmt D2] $row_n
    draw::wire metal2 0.2 [draw::x xmt D0] $row_n [draw::x xmt D2] $row_n
    draw::wire metal1 0.16 [draw::x xmt S1] $row_n [draw::x xmt S1] $rail_vss
    draw::wire metal1 0.16 [draw::x xmp34 S1] $row_p [draw::x xmp34 S1] $rail_vdd

    # clkb: both finger pairs, one contact on the axis
    foreach finger {-0.255 0.255} {
        draw::wire poly 0.13 $finger [expr {$row_n + 0.25}] $finger [expr {$row_p - 0.15}]
    }
    draw::rect poly -0.255 [expr {$track_clkb - 0.15}] 0.255 [expr {$track_clkb + 0.15}]
    draw::gate_stack 0 $track_clkb
    draw::wire metal3 0.2 [expr {$edge_left + 0.1}] $track_clkb [expr {$edge_right - 0.1}] $track_clkb

    # rails, substrate ties under vss and well ties under vdd
    draw::tie_row substrate [expr {$edge_left + 0.1}] [expr {$edge_right - 0.1}] $rail_vss $rail_width
    draw::tie_row well [expr {$edge_left + 0.3}] [expr {$edge_right - 0.3}] $rail_vdd $rail_width
    draw::rect nwell $edge_left $well_bottom $edge_right $well_top

    # ports
    draw::port vss metal1 0 [expr {$rail_vss - 0.15}]
    draw::port vdd metal1 0 [expr {$rail_vdd + 0.15}]
    draw::port clkb metal3 [expr {$edge_left + 0.2}] $track_clkb
    draw::port bit metal3 [expr {$edge_left + 0.2}] $::track_bit

    select top cell
    set errors [draw::drc_errors]
    puts "latch: Magic DRC errors $errors"
    file mkdir [file dirname $gds]
    gds write $gds
    puts "latch: wrote $gds"
}

if {[catch build message]} {
    puts stderr "latch: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
