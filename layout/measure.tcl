# ----------------------------------------------------------------------------------------------
# measure.tcl: substrate-tie distance and wide-metal spaces of a layout
# ----------------------------------------------------------------------------------------------
# Usage: tclsh layout/measure.tcl LAYOUT CELL, where LAYOUT is a .gds or a .mag file. Magic reads
# the layout, flattens it and writes its mask layers as CIF boxes; the figures are computed here.

namespace eval measure {
    variable here [file dirname [file normalize [info script]]]

    # mask layers in Magic's CIF output for the kit (style gdsii)
    variable metals {
        Metal1    MET1 0.3  1.0  0.22 {}
        Metal2    MET2 0.39 1.0  0.24 {10 10 0.6}
        Metal3    MET3 0.39 1.0  0.24 {10 10 0.6}
        Metal4    MET4 0.39 1.0  0.24 {10 10 0.6}
        Metal5    MET5 0.39 1.0  0.24 {10 10 0.6}
        TopMetal2 MET7 5.0  50.0 5.0  {}
    }
    variable tie_rule 20.0
}

# ---- regions ---------------------------------------------------------------------------------
# A region is a list of boxes {x1 y1 x2 y2} in integer ticks. Operations paint the boxes on the
# grid of all their edges and read the result back as row-wise boxes, which never overlap.

proc measure::grid {args} {
    set xs {}
    set ys {}
    foreach region $args {
        foreach box $region {
            lassign $box x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

proc measure::paint {cellsName xs ys region} {
    upvar 1 $cellsName cells
    foreach box $region {
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} continue
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                set cells($i,$j) 1
            }
        }
    }
}

# op is or, and or not (a and not b)
proc measure::combine {op a {b {}}} {
    lassign [grid $a $b] xs ys
    array set in_a {}
    array set in_b {}
    paint in_a $xs $ys $a
    paint in_b $xs $ys $b
    set result {}
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    for {set j 0} {$j < $ny} {incr j} {
        set start -1
        for {set i 0} {$i <= $nx} {incr i} {
            set inside 0
            if {$i < $nx} {
                set has_a [info exists in_a($i,$j)]
                set has_b [info exists in_b($i,$j)]
                switch -- $op {
                    or  {set inside [expr {$has_a || $has_b}]}
                    and {set inside [expr {$has_a && $has_b}]}
                    not {set inside [expr {$has_a && !$has_b}]}
                }
            }
            if {$inside && $start < 0} {
                set start $i
            } elseif {!$inside && $start >= 0} {
                lappend result [list [lindex $xs $start] [lindex $ys $j] [lindex $xs $i] [lindex $ys [expr {$j + 1}]]]
                set start -1
            }
        }
    }
    return $result
}

proc measure::grow {region d} {
    lmap box $region {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
    }
}

proc measure::bbox {region} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach box $region {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The parts of a region that a square wider than 2h fits in: erosion, then dilation, by h.
proc measure::opening {region h} {
    if {[llength $region] == 0} {
        return {}
    }
    set frame [grow [list [bbox $region]] [expr {2 * $h + 1}]]
    set outside [combine not $frame $region]
    set eroded [combine not [list [bbox $region]] [grow $outside $h]]
    return [combine and [combine or [grow $eroded $h]] $region]
}

proc measure::transpose {region} {
    lmap box $region {
        lassign $box x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

# ---- wide-line space -------------------------------------------------------------------------

# The smallest gap across x between metal and metal where one side is wide metal and the facing
# edges run parallel over more than run. Returns {space run x y} at the gap's lower end, or {}.
proc measure::gaps_across {metal wide run} {
    lassign [grid $metal $wide] xs ys
    array set in_metal {}
    array set in_wide {}
    paint in_metal $xs $ys $metal
    paint in_wide $xs $ys $wide
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # facing edge pairs, band by band
    array set spans {}
    for {set j 0} {$j < $ny} {incr j} {
        set last -1
        for {set i 0} {$i < $nx} {incr i} {
            if {![info exists in_metal($i,$j)]} continue
            if {$last >= 0 && $last < $i - 1} {
                set facing [expr {[info exists in_wide($last,$j)] || [info exists in_wide($i,$j)]}]
                if {$facing} {
                    lappend spans([lindex $xs [expr {$last + 1}]],[lindex $xs $i]) \
                        [lindex $ys $j] [lindex $ys [expr {$j + 1}]]
                }
            }
            set last $i
        }
    }

    # parallel runs: touching bands of one edge pair
    set best {}
    foreach key [array names spans] {
        lassign [split $key ,] xa xb
        set bands [lsort -integer -stride 2 -index 0 $spans($key)]
        set y0 ""
        foreach {lo hi} [concat $bands {{} {}}] {
            if {$y0 ne "" && ($lo eq "" || $lo != $y1)} {
                set length [expr {$y1 - $y0}]
                set space [expr {$xb - $xa}]
                if {$length > $run && ($best eq "" || $space < [lindex $best 0])} {
                    set best [list $space $length $xa $y0]
                }
                set y0 ""
            }
            if {$lo eq ""} break
            if {$y0 eq ""} {
                set y0 $lo
            }
            set y1 $hi
        }
    }
    return $best
}

# Smallest space beside metal wider than width over a run above run, both ways. Returns a dict:
# status (none drawn, no run or found) and, when found, space, run, x, y and direction.
proc measure::wide_space {metal width run} {
    set wide [opening $metal [expr {round($width / 2.0)}]]
    if {[llength $wide] == 0} {
        return [dict create status none]
    }
    set across [gaps_across $metal $wide $run]
    set along [gaps_across [transpose $metal] [transpose $wide] $run]
    set found {}
    if {$across ne ""} {
        lassign $across space length x y
        set found [dict create status found space $space run $length x $x y $y direction x]
    }
    if {$along ne "" && ($found eq "" || [lindex $along 0] < [dict get $found space])} {
        lassign $along space length y x
        set found [dict create status found space $space run $length x $x y $y direction y]
    }
    if {$found eq ""} {
        return [dict create status alone]
    }
    return $found
}

# ---- substrate-tie distance ------------------------------------------------------------------

proc measure::distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

proc measure::nearest {x y ties} {
    set best Inf
    set where {}
    foreach tie $ties {
        set d [distance $x $y $tie]
        if {$d < $best} {
            set best $d
            set where $tie
        }
    }
    return [list $best $where]
}

# The largest distance from any point of the areas to the nearest tie, to within tolerance: the
# distance is 1-Lipschitz, so a box whose centre lies d from a tie holds no point beyond d plus its
# half diagonal; boxes that could beat the best found so far are split.
proc measure::farthest {areas ties tolerance} {
    set best -1
    set found {}
    set queue {}
    foreach box $areas {
        lassign $box x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            lassign [nearest $x $y $ties] d tie
            if {$d > $best} {
                set best $d
                set found [list $x $y $tie]
            }
        }
        lappend queue $box
    }
    while {[llength $queue] > 0} {
        set box [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        lassign [nearest $cx $cy $ties] d tie
        if {$d > $best} {
            set best $d
            set found [list $cx $cy $tie]
        }
        set reach [expr {$d + hypot($x2 - $x1, $y2 - $y1) / 2.0}]
        if {$reach <= $best + $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend queue [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend queue [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    return [list $best {*}$found]
}

# N+ active outside an N-well, and substrate contacts (contacts on P+ active outside an N-well).
proc measure::tie_distance {layers ticks} {
    variable tie_rule
    set active [layer $layers DIFF]
    set plus [layer $layers PSD]
    set well [layer $layers NWELL]
    set contact [layer $layers CONT]
    set nplus [combine not [combine not $active $plus] $well]
    if {[llength $nplus] == 0} {
        return [dict create status none]
    }
    set ties [combine not [combine and $contact [combine and $active $plus]] $well]
    if {[llength $ties] == 0} {
        return [dict create status untied]
    }
    lassign [farthest $nplus $ties [expr {0.0005 * $ticks}]] d x y tie
    return [dict create status found distance $d x $x y $y tie $tie]
}

# ---- reading a layout through Magic ----------------------------------------------------------

proc measure::layer {layers name} {
    if {[dict exists $layers $name]} {
        return [dict get $layers $name]
    }
    return {}
}

# CIF boxes by layer, in ticks (half a CIF unit, so that box edges are whole numbers), and the
# ticks in a micron. Anything but boxes, labels, comments and the one symbol is refused.
proc measure::parse_cif {text} {
    set layers [dict create]
    set layer ""
    set ticks ""
    set symbols 0
    set text [regsub -all {\([^()]*\)} $text " "]
    foreach command [split $text ";"] {
        set command [string trim $command]
        if {$command eq ""} continue
        switch -regexp -matchvar match -- $command {
            {^DS\s+\d+\s+(\d+)\s+(\d+)$} {
                incr symbols
                lassign $match - a b
                set ticks [expr {200.0 * $b / $a}]
            }
            {^L\s+(\S+)$} {
                set layer [lindex $match 1]
            }
            {^B\s+(\d+)\s+(\d+)\s+(-?\d+)\s+(-?\d+)$} {
                if {$layer eq "" || $ticks eq ""} {
                    error "box outside a layer or symbol: $command"
                }
                lassign $match - length width cx cy
                dict lappend layers $layer [list [expr {2 * $cx - $length}] [expr {2 * $cy - $width}] \
                    [expr {2 * $cx + $length}] [expr {2 * $cy + $width}]]
            }
            {^9\s+\S+$} - {^94\s} - {^DF$} - {^C\s+1$} - {^End$} {}
            default {
                error "unread CIF statement: [string range $command 0 60]"
            }
        }
    }
    if {$symbols != 1} {
        error "expected one flattened symbol, found $symbols"
    }
    if {[dict size $layers] == 0} {
        error "no shapes"
    }
    return [list $layers $ticks]
}

proc measure::read_layout {path cell} {
    global env
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rc]} {
        error "no Magic start-up file for the kit at $rc"
    }
    set work [file join [pwd] build measure $cell]
    file delete -force $work
    file mkdir $work
    set path [file normalize $path]
    switch -- [file extension $path] {
        .gds    {set reading "gds read [list $path]\nload [list $cell]\n"}
        .mag    {set reading "addpath [list [file dirname $path]]\nload [list [file rootname [file tail $path]]]\n"}
        default {error "$path is neither .gds nor .mag"}
    }
    set script [file join $work read.tcl]
    set out [open $script w]
    puts $out "drc off\n$reading"
    puts $out "if {\[cellname list self\] ne {$cell}} {puts \"measure: no cell $cell\"; exit 1}"
    puts $out "flatten measure_flat\nload measure_flat\ncif write [list [file join $work flat]]\nquit -noprompt"
    close $out

    set log [file join $work magic.log]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} message]
    set said ""
    if {[file exists $log]} {
        set in [open $log]
        set said [read $in]
        close $in
    }
    set trouble [regexp -line -inline -nocase {^.*(couldn't be read|error|unexpected|bad|no cell).*$} $said]
    if {$status || [llength $trouble] > 0 || ![file exists [file join $work flat.cif]]} {
        error "Magic did not read $path cleanly: [expr {[llength $trouble] ? [lindex $trouble 0] : $message}] (see $log)"
    }
    set in [open [file join $work flat.cif]]
    set text [read $in]
    close $in
    return [parse_cif $text]
}

# ---- report ----------------------------------------------------------------------------------

proc measure::um {value ticks} {
    format %.3f [expr {$value / $ticks}]
}

proc measure::report {path cell} {
    variable metals
    variable tie_rule
    lassign [read_layout $path $cell] layers ticks
    set lines [list "measure: $cell in $path"]

    set lu [tie_distance $layers $ticks]
    switch -- [dict get $lu status] {
        none   {lappend lines "lu_b_distance_um = none: no N+ active outside an N-well"}
        untied {lappend lines "lu_b_distance_um = inf: N+ active outside an N-well and no substrate tie"}
        found  {
            lassign [dict get $lu tie] x1 y1 x2 y2
            lappend lines [format "lu_b_distance_um = %s (N+ at %s %s, nearest substrate contact %s %s; rule %g)" \
                [um [dict get $lu distance] $ticks] [um [dict get $lu x] $ticks] [um [dict get $lu y] $ticks] \
                [um [expr {($x1 + $x2) / 2.0}] $ticks] [um [expr {($y1 + $y2) / 2.0}] $ticks] $tie_rule]
        }
    }

    foreach {name cif width run space wider} $metals {
        set metal [combine or [layer $layers $cif]]
        set key [string tolower $name]
        if {[llength $metal] == 0} {
            lappend lines "${key}_wide_space_um = none: no $name drawn"
            continue
        }
        lappend lines [space_line ${key}_wide $name $metal $width $run $space $ticks]
        if {[llength $wider] > 0} {
            lassign $wider width run space
            lappend lines [space_line ${key}_wide$width $name $metal $width $run $space $ticks]
        }
    }
    return [join $lines \n]
}

proc measure::space_line {key name metal width run rule ticks} {
    set found [wide_space $metal [expr {$width * $ticks}] [expr {$run * $ticks}]]
    switch -- [dict get $found status] {
        none  {return "${key}_space_um = none: no $name line wider than $width um"}
        alone {return "${key}_space_um = none: $name lines wider than $width um face no metal over a run above $run um"}
    }
    format "%s_space_um = %s (gap across %s at %s %s, run %s um; rule %g beside lines wider than %g over runs above %g)" \
        $key [um [dict get $found space] $ticks] [dict get $found direction] \
        [um [dict get $found x] $ticks] [um [dict get $found y] $ticks] [um [dict get $found run] $ticks] \
        $rule $width $run
}

# ---- main ------------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/measure.tcl LAYOUT CELL"
        exit 2
    }
    if {[catch {puts [measure::report {*}$argv]} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
