#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------------
# plots.tcl: the datasheet's plots, through gnuplot
# ----------------------------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl drift DRIFTDIR PNG
#        tclsh doc/plots.tcl supply TABLE PNG
#        tclsh doc/plots.tcl model PARAMDIR DACPNG ONESPNG

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build plots]
    variable params {i_dac0 i_dac_bit0 i_dac_bit1 i_dac_bit2 i_dac_bit3 i_dac_bit4 i_dac_bit5
        i_dac_bit6 i_dac_bit7 i_bal sigma_i}
    variable corners {tt slow fast}
}
source [file join $plots::root benches drift.tcl]

proc plots::fail {message} {
    return -code error -errorcode {PLOTS INPUT} $message
}

proc plots::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# ---- drift runs ------------------------------------------------------------------------------

# A run whose log holds an ngspice error or says that it gave no figure is void: it is left out
# and named on the plot. Any other fault of a log stops the plot.
proc plots::void {log} {
    if {![file readable $log]} {
        fail "missing run log: $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    expr {[string first "no figure printed" $text] >= 0
        || [regexp -line {^(Error|ERROR)\y|Timestep too small|simulation\(s\) aborted} $text]}
}

# {runs {corner {nominal {27 b m40 b 85 b} samples {N {...}}}} void {folder ...}}
proc plots::drift_runs {dir} {
    set names {lsb_na_27 lsb_na_m40 lsb_na_85 bal_code_27 bal_code_m40 bal_code_85}
    set runs [dict create]
    set voids {}
    foreach folder [drift::folders $dir] {
        set name [file tail $folder]
        if {[regexp {^([^_]+)_sample_(\d+)$} $name -> corner sample]} {
            set key [list samples [scan $sample %d]]
        } elseif {[regexp {^([^_]+)$} $name -> corner]} {
            set key nominal
        } else {
            fail "$folder: not a corner or a sample folder"
        }
        set log [file join $folder run.log]
        if {[void $log]} {
            lappend voids $name
            continue
        }
        set values [drift::figures $log $names]
        dict set runs $corner {*}$key [dict create 27 [dict get $values bal_code_27] \
            m40 [dict get $values bal_code_m40] 85 [dict get $values bal_code_85]]
    }
    if {[dict size $runs] == 0} {
        fail "$dir: no run gave figures"
    }
    return [dict create runs $runs void $voids]
}

# The balance code's move from 27 C, {-40 d 27 0 85 d}
proc plots::moves {codes} {
    set b27 [dict get $codes 27]
    list -40 [expr {[dict get $codes m40] - $b27}] 27 0.0 85 [expr {[dict get $codes 85] - $b27}]
}

proc plots::corner_order {names} {
    variable corners
    set known [lmap c $corners {expr {$c in $names ? $c : [continue]}}]
    concat $known [lsort [lmap c $names {expr {$c in $corners ? [continue] : $c}}]]
}

proc plots::drift_plot {dir png} {
    variable work
    set data [drift_runs $dir]
    set runs [dict get $data runs]
    set order [corner_order [dict keys $runs]]
    set low 0.0
    set high 0.0
    dict for {corner kinds} $runs {
        set all {}
        if {[dict exists $kinds nominal]} {
            lappend all [dict get $kinds nominal]
        }
        if {[dict exists $kinds samples]} {
            lappend all {*}[dict values [dict get $kinds samples]]
        }
        foreach codes $all {
            foreach {t d} [moves $codes] {
                set low [expr {min($low, $d)}]
                set high [expr {max($high, $d)}]
            }
        }
    }
    set low [expr {floor($low * 2 - 0.5) / 2.0}]
    set high [expr {ceil($high * 2 + 0.5) / 2.0}]
    file mkdir $work
    set script [list "set terminal pngcairo noenhanced size 960,420 font 'Sans,9'" "set output '$png'" \
        "set multiplot layout 1,[llength $order] margins 0.07,0.98,0.2,0.88 spacing 0.05" \
        "set xrange \[-50:95\]" "set xtics (-40, 27, 85)" "set xlabel 'temperature (C)'" \
        "set yrange \[$low:$high\]" "set grid ytics" "set key top left"]
    set first 1
    foreach corner $order {
        set count 0
        set file [file join $work drift_$corner.dat]
        set channel [open $file w]
        if {[dict exists $runs $corner samples]} {
            dict for {sample codes} [dict get $runs $corner samples] {
                foreach {t d} [moves $codes] {
                    puts $channel "$t $d"
                }
                puts $channel "\n"
                incr count
            }
        }
        close $channel
        set lines {}
        if {$count > 0} {
            lappend lines "for \[i=0:[expr {$count - 1}]\] '$file' index i with linespoints lc rgb '#7f93b8' pt 7 ps 0.5 title (i == 0 ? 'draws' : '')"
        }
        if {[dict exists $runs $corner nominal]} {
            set nominal [file join $work drift_${corner}_nominal.dat]
            set channel [open $nominal w]
            foreach {t d} [moves [dict get $runs $corner nominal]] {
                puts $channel "$t $d"
            }
            close $channel
            lappend lines "'$nominal' with linespoints lc rgb 'black' lw 2 pt 5 title 'nominal'"
        }
        lappend script "set title '$corner: $count draws'"
        lappend script [expr {$first ? "set ylabel 'b(T) - b(27 C), codes'" : "unset ylabel"}]
        lappend script "plot [join $lines {, }]"
        set first 0
    }
    set void [expr {[llength [dict get $data void]] ? "void runs left out: [join [dict get $data void] {, }]" : "no void run"}]
    lappend script "unset multiplot"
    gnuplot $script drift [list "Balance code of each run against its own code at 27 C; $void. Made by doc/plots.tcl from the drift runs' logs."]
    puts "plots: $png, corners [join $order {, }]; $void"
}

# ---- supply table ----------------------------------------------------------------------------

# {code current_ua ...} from lines "code current_ua"; # starts a comment
proc plots::supply_table {path} {
    if {![file readable $path]} {
        fail "missing table: $path"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            close $channel
            fail "$path: not a line of code and current: '$line'"
        }
        lassign $line code current
        lappend rows [number $code "$path: code"] [number $current "$path: current"]
    }
    close $channel
    if {[llength $rows] == 0} {
        fail "$path: no row"
    }
    return $rows
}

proc plots::supply_plot {table png} {
    variable work
    set rows [supply_table $table]
    file mkdir $work
    set file [file join $work supply.dat]
    set channel [open $file w]
    foreach {code current} $rows {
        puts $channel "$code $current"
    }
    close $channel

    # value labels; of two codes closer than 25, the first is set to the left and the second right
    set labels {}
    set codes [dict keys $rows]
    for {set i 0} {$i < [llength $codes]} {incr i} {
        set code [lindex $codes $i]
        set where "center"
        set x $code
        if {$i > 0 && $code - [lindex $codes $i-1] < 25} {
            lassign [list left [expr {$code + 2}]] where x
        } elseif {$i + 1 < [llength $codes] && [lindex $codes $i+1] - $code < 25} {
            lassign [list right [expr {$code - 2}]] where x
        }
        lappend labels [format "set label '%.2f' at %g,%g %s" [dict get $rows $code] $x \
            [expr {[dict get $rows $code] + 0.5}] $where]
    }
    set script [list "set terminal pngcairo noenhanced size 640,400 font 'Sans,9'" "set output '$png'" \
        {*}$labels \
        "set bmargin 5" "set xrange \[-10:265\]" "set yrange \[0:14\]" "set xlabel 'trim code'" \
        "set ylabel 'mean supply current (uA)'" "set grid ytics" \
        "set arrow from -10,12 to 265,12 nohead lc rgb 'red' dt 2" \
        "set label 'limit 12 uA' at 5,12.4 tc rgb 'red'" \
        "set arrow from -10,6.5 to 265,6.5 nohead lc rgb 'gray40' dt 3" \
        "set label 'budget 6.5 uA' at 5,6.9 tc rgb 'gray40'" \
        "set key top right" \
        "plot '$file' using 1:2 with impulses lw 3 lc rgb '#3060a0' notitle, '$file' using 1:2 with points pt 7 lc rgb '#3060a0' title 'codes 0, c, c+1, 255 at tt'"]
    gnuplot $script supply [list "Supply at 1 MHz, tt. Typed from the sign-off run's record; made by doc/plots.tcl."]
    puts "plots: $png, [expr {[llength $rows] / 2}] codes"
}

# ---- model parameters ------------------------------------------------------------------------

# The model's parameters: lines "name value" (A); names other than the model's are ignored, as
# the model ignores them.
proc plots::read_params {path} {
    variable params
    if {![file readable $path]} {
        fail "missing parameter file: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$path: not a line of name and value: '$line'"
        }
        lassign $words name value
        set value [number $value "$path: $name"]
        if {$name ni $params} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$path: $name given twice"
        }
        dict set found $name $value
    }
    foreach name $params {
        if {![dict exists $found $name]} {
            fail "$path: no $name"
        }
    }
    if {[dict get $found sigma_i] <= 0} {
        fail "$path: sigma_i is not positive"
    }
    return $found
}

# I_dac(code) = i_dac0 + sum over set bits of (i_dac_bitk - i_dac0), codes 0 to 255 (A)
proc plots::transfer {p} {
    set zero [dict get $p i_dac0]
    set out {}
    for {set code 0} {$code < 256} {incr code} {
        set sum $zero
        for {set k 0} {$k < 8} {incr k} {
            if {$code & (1 << $k)} {
                set sum [expr {$sum + [dict get $p i_dac_bit$k] - $zero}]
            }
        }
        lappend out $sum
    }
    return $out
}

# LSB = (I(255) - I(0))/255 and DNL(c) = (I(c + 1) - I(c))/LSB - 1 for c = 0 to 254
proc plots::dnl {currents} {
    set lsb [expr {([lindex $currents 255] - [lindex $currents 0]) / 255.0}]
    if {$lsb <= 0} {
        fail "the DAC's LSB is not positive: $lsb A"
    }
    set out {}
    for {set c 0} {$c < 255} {incr c} {
        lappend out [expr {([lindex $currents [expr {$c + 1}]] - [lindex $currents $c]) / $lsb - 1}]
    }
    return [list $lsb $out]
}

# The code of the largest |value| and that value; the first of equals
proc plots::worst {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i]) > abs([lindex $values $best])} {
            set best $i
        }
    }
    list $best [lindex $values $best]
}

# P(one) in % at every code: Phi((I_dac(code) - i_bal)/sigma_i)
proc plots::ones {p currents} {
    set bal [dict get $p i_bal]
    set sigma [dict get $p sigma_i]
    lmap current $currents {expr {100.0 * [drift::phi [expr {($current - $bal) / $sigma}]]}}
}

# The flip code: the highest code whose P(one) is below 50 %, -1 when none is
proc plots::flip {ones} {
    set code -1
    for {set c 0} {$c < [llength $ones]} {incr c} {
        if {[lindex $ones $c] < 50.0} {
            set code $c
        }
    }
    return $code
}

proc plots::param_files {dir} {
    if {![file isdirectory $dir]} {
        fail "missing folder: $dir"
    }
    set files [lsort [glob -nocomplain -type f -directory $dir *]]
    if {[llength $files] == 0} {
        fail "no parameter file in $dir"
    }
    return $files
}

proc plots::model_plot {dir dacpng onespng} {
    variable work
    file mkdir $work
    set dac_lines {}
    set dnl_lines {}
    set ones_lines {}
    set summary {}
    set flips {}
    foreach path [param_files $dir] {
        set name [file rootname [file tail $path]]
        set p [read_params $path]
        set currents [transfer $p]
        lassign [dnl $currents] lsb steps
        set ones [ones $p $currents]
        set file [file join $work model_$name.dat]
        set channel [open $file w]
        for {set c 0} {$c < 256} {incr c} {
            set step [lindex $steps $c]
            if {$c == 255} {
                set step NaN
            }
            puts $channel "$c [expr {[lindex $currents $c] * 1e9}] $step [lindex $ones $c]"
        }
        close $channel
        lappend dac_lines "'$file' using 1:2 with lines lw 1.5 title '$name'"
        lappend dnl_lines "'$file' using (\$1 + 0.5):3 with impulses title '$name'"
        lappend ones_lines "'$file' using 1:4 with lines lw 1.5 title '$name'"
        lassign [worst $steps] code value
        set flip [flip $ones]
        lappend flips $flip
        lappend summary [format "%s: LSB %.4g nA, worst DNL %.3f LSB at %d/%d, flip code %d" $name \
            [expr {$lsb * 1e9}] $value $code [expr {$code + 1}] $flip]
    }
    gnuplot [list "set terminal pngcairo noenhanced size 960,420 font 'Sans,9'" "set output '$dacpng'" \
        "set multiplot layout 1,2 margins 0.07,0.98,0.2,0.9 spacing 0.08" "set xrange \[0:255\]" \
        "set xlabel 'trim code'" "set grid" "set key top left" \
        "set title 'DAC tilt I(tp) - I(tn)'" "set ylabel 'nA'" "plot [join $dac_lines {, }]" \
        "set title 'DNL, step c to c+1 at c + 1/2'" "set ylabel 'LSB'" "plot [join $dnl_lines {, }]" \
        "unset multiplot"] dac [list "Model parameters, superposition of the nine DAC currents. Made by doc/plots.tcl."]
    set near [lindex $flips 0]
    gnuplot [list "set terminal pngcairo noenhanced size 960,420 font 'Sans,9'" "set output '$onespng'" \
        "set multiplot layout 1,2 margins 0.07,0.98,0.2,0.9 spacing 0.08" "set yrange \[0:100\]" \
        "set xlabel 'trim code'" "set ylabel 'P(one) (%)'" "set grid" "set key bottom right" \
        "set xrange \[0:255\]" "set title 'P(one) = Phi((I_dac(code) - I_bal)/sigma_I)'" \
        "plot [join $ones_lines {, }]" \
        "set xrange \[[expr {$near - 20}]:[expr {$near + 21}]\]" "set title 'near the flip code'" \
        "plot [join [lmap line $ones_lines {string map {lines linespoints} $line}] {, }]" \
        "unset multiplot"] \
        ones [list "Model parameters; sigma_I is an estimate from .noise. Made by doc/plots.tcl."]
    foreach line $summary {
        puts "plots: $line"
    }
    puts "plots: $dacpng, $onespng"
}

# ---- gnuplot ---------------------------------------------------------------------------------

# Writes the script with a caption under the plot, runs it, and checks that the picture is there.
proc plots::gnuplot {lines name caption} {
    variable work
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH"
    }
    set output ""
    foreach line $lines {
        if {[regexp {^set output '(.*)'$} $line -> output]} {
            break
        }
    }
    set caption [string map {' ''} [join $caption " "]]
    set lines [linsert $lines 2 "set label 99 '$caption' at screen 0.01,0.03 font 'Sans,8'"]
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    file delete $output
    if {[catch {exec gnuplot $script 2>@stderr} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no picture $output"
    }
}

proc plots::main {argv} {
    set usage "usage: tclsh doc/plots.tcl drift DRIFTDIR PNG | supply TABLE PNG | model PARAMDIR DACPNG ONESPNG"
    if {[catch {
        switch -- [lindex $argv 0] {
            drift {
                if {[llength $argv] != 3} {
                    fail $usage
                }
                drift_plot [lindex $argv 1] [file normalize [lindex $argv 2]]
            }
            supply {
                if {[llength $argv] != 3} {
                    fail $usage
                }
                supply_plot [lindex $argv 1] [file normalize [lindex $argv 2]]
            }
            model {
                if {[llength $argv] != 4} {
                    fail $usage
                }
                model_plot [lindex $argv 1] [file normalize [lindex $argv 2]] \
                    [file normalize [lindex $argv 3]]
            }
            default {
                fail $usage
            }
        }
    } message]} {
        puts stderr "plots: $message"
        return 2
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [plots::main $::argv]
}
