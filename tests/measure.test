# ----------------------------------------------------------------------------------------------
# measure.test: layout/measure.tcl on hand-made layouts
# ----------------------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout measure.tcl]
cd $root

# Runs the script on a case; returns {exit-status output}.
proc measure {case {cell ""}} {
    global root script
    if {$cell eq ""} {
        set cell measure_$case
    }
    set status [catch {exec tclsh $script [file join $root tests cases measure_$case.mag] $cell 2>@1} output]
    return [list $status $output]
}

# The value printed for one figure: a number, or the word after = (none, inf).
proc figure {output name} {
    if {![regexp -line "^$name = (\[^\\s:\]+)" $output - value]} {
        return missing
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# ---- substrate-tie distance ----
# Each case under tests/cases/measure_*.mag is a Magic cell in 0.005 um units whose answer follows
# from its rectangles; the cases name the figures below.

# N+ 0..2 x 0..1 um; one contact 10.07..10.23 x 0.42..0.58: hypot(10.07, 0.42) = 10.079
test tie-one {farthest corner from a single contact} -body {
    lassign [measure tie_one] status output
    list $status [near [figure $output lu_b_distance_um] 10.079 0.002]
} -result {0 1}

# N+ 0..20 um between contacts at -1.07 and 21.07: the farthest point is mid-way, hypot(11.07, 0.42)
test tie-two {farthest point between two contacts lies inside the area} -body {
    lassign [measure tie_two] status output
    list $status [near [figure $output lu_b_distance_um] 11.078 0.002]
} -result {0 1}

# a near and a far N+ box about one contact, in both orders: hypot(7.92, 0.42) = 7.931
test tie-far-left {far area on the left of the near one} -body {
    lassign [measure tie_far_left] status output
    list $status [near [figure $output lu_b_distance_um] 7.931 0.002]
} -result {0 1}

test tie-far-right {far area on the right of the near one} -body {
    lassign [measure tie_far_right] status output
    list $status [near [figure $output lu_b_distance_um] 7.931 0.002]
} -result {0 1}

test tie-untied {N+ with no substrate tie has no finite distance} -body {
    lassign [measure untied] status output
    list $status [figure $output lu_b_distance_um]
} -result {0 inf}

test tie-none {no N+ area drawn} -body {
    lassign [measure space_left] status output
    list $status [figure $output lu_b_distance_um]
} -result {0 none}

# ---- wide-line space ----

# a 0.5 um line with neighbours at 0.3 (left) and 0.4 (right), a closer one over a 0.7 um run
# and a pair of narrow lines 0.18 apart; then the same with the sides swapped
test space-left {smaller space on the left} -body {
    lassign [measure space_left] status output
    list $status [near [figure $output metal1_wide_space_um] 0.300 0.001]
} -result {0 1}

test space-right {smaller space on the right} -body {
    lassign [measure space_right] status output
    list $status [near [figure $output metal1_wide_space_um] 0.300 0.001]
} -result {0 1}

test space-y {space across y above a wide horizontal line} -body {
    lassign [measure space_y] status output
    list $status [near [figure $output metal1_wide_space_um] 0.350 0.001] \
        [regexp {gap across y} $output]
} -result {0 1 1}

test space-exact {a line exactly 0.3 um wide is not wider than 0.3} -body {
    lassign [measure space_exact] status output
    list $status [figure $output metal1_wide_space_um] [regexp {no Metal1 line wider than 0.3} $output]
} -result {0 none 1}

# Metal2: a 10.5 um line 0.7 from its neighbour, and a 0.5 um line 0.25 from another
test space-wide10 {the 10 um figure sees only lines wider than 10 um} -body {
    lassign [measure wide10] status output
    list $status [near [figure $output metal2_wide_space_um] 0.250 0.001] \
        [near [figure $output metal2_wide10_space_um] 0.700 0.001]
} -result {0 1 1}

test space-topmetal2 {TopMetal2 lines 6 um wide, 5.5 um apart over 55 um} -body {
    lassign [measure topmetal2] status output
    list $status [near [figure $output topmetal2_wide_space_um] 5.500 0.001]
} -result {0 1}

test space-none {no metal drawn on a layer is said so} -body {
    lassign [measure tie_one] status output
    list [figure $output metal2_wide_space_um] [regexp {no TopMetal2 drawn} $output]
} -result {none 1}

# ---- inputs that must fail ----

test fail-missing {a missing layout file fails} -body {
    lassign [measure missing] status output
    list $status [regexp {no layout file} $output]
} -result {1 1}

test fail-garbled {a layout Magic cannot read fails} -body {
    lassign [measure garbled] status output
    list $status [regexp {did not read} $output]
} -result {1 1}

test fail-cell {a cell name that is not in the file fails} -body {
    lassign [measure space_left other] status output
    list $status [regexp {no cell other} $output]
} -result {1 1}

test fail-polygon {CIF with anything but boxes is refused} -body {
    source $script
    list [catch {measure::parse_cif "DS 1 1 20; 9 x; L MET1; P 0 0 10 0 10 10; DF; C 1; End"} message] \
        [string match "unread CIF statement*" $message]
} -result {1 1}

test fail-nosymbol {CIF with no symbol is refused} -body {
    source $script
    list [catch {measure::parse_cif "L MET1; B 10 10 0 0; End"} message] [string length $message]
} -match glob -result {1 *}

cleanupTests
