#!/usr/bin/env tclsh
# Datasheet curves from the run folders of a signoff run, drawn by gnuplot.
# Usage: tclsh scripts/plots.tcl SPEC_FOLDER OUT_FOLDER (data under build/plots)

namespace eval plots {
    variable data build/plots
}

proc plots::read_log {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# rows of a log line that starts with KEY, each checked to hold COUNT numbers
proc plots::rows {text key count} {
    set rows {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $key} continue
        set values [lrange $fields 1 end]
        if {[llength $values] != $count} {
            error "expected $count numbers in line '$line'"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "not a number: '$value' in line '$line'"
            }
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        error "no '$key' lines in the log"
    }
    return $rows
}

# a deck's run log, or a command bench's log
proc plots::log_of {folder} {
    foreach name {run.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no run log in $folder"
}

# lines of COUNT numbers, comments aside, as gnuplot will read them
proc plots::table {text count} {
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "expected $count numbers in line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number: '$value' in line '$line'"
            }
        }
        incr rows
    }
    if {!$rows} {
        error "no data lines"
    }
    return $rows
}

# the value printed as "NAME = NUMBER" in a log
proc plots::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in the log"
    }
    return $value
}

# the run folder of BENCH whose FIGURE is largest (sign 1) or smallest (-1)
proc plots::worst_run {spec bench name sign} {
    set best ""
    foreach folder [lsort [glob -nocomplain -type d [file join $spec $bench *]]] {
        set value [figure [read_log [log_of $folder]] $name]
        if {$best eq "" || $sign*$value > $sign*$best_value} {
            set best $folder
            set best_value $value
        }
    }
    if {$best eq ""} {
        error "no $bench runs under $spec"
    }
    return [list $best $best_value]
}

proc plots::gnuplot {script} {
    set fh [open "|gnuplot 2>@1" w]
    puts $fh $script
    close $fh
}

proc plots::write_data {path rows} {
    set fh [open $path w]
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
}

# top-plate error at each decision, references moving against held. The
# bench numbers its measured conversions: 0 and 1 the mid-scale pair after
# the warm-up, 2 code 160 after code 0, 3 code 0 after 1000000000, and 4 to
# 7 the first four conversions.
proc plots::ripple {spec out} {
    variable data
    lassign [worst_run $spec ripple ripple_zero_uv 1] folder worst
    set rows [rows [read_log [log_of $folder]] decision_error 3]
    set curves [dict create mid {} hard {} zero {} start {}]
    foreach row $rows {
        lassign $row conversion decision error
        set conversion [expr {int($conversion)}]
        set decision [expr {int($decision)}]
        switch $conversion {
            0 - 1 { dict lappend curves mid [list [expr {10*$conversion + $decision}] $error] }
            2 { dict lappend curves hard [list $decision $error] }
            3 { dict lappend curves zero [list $decision $error] }
            4 - 5 - 6 - 7 { dict lappend curves start [list [expr {10*($conversion - 4) + $decision}] $error] }
            default { error "unexpected conversion $conversion in the ripple log" }
        }
    }
    dict for {name points} $curves {
        if {![llength $points]} {
            error "no decisions of the $name conversions in the ripple log"
        }
        write_data [file join $data ripple_$name.dat] $points
    }
    set corner [file tail $folder]
    gnuplot [string map [list @OUT@ [file join $out ripple.png] @DIR@ $data @CORNER@ $corner] {
        set terminal pngcairo noenhanced size 640,400 font ",10"
        set output "@OUT@"
        set xlabel "decision"
        set ylabel "top-plate error (uV)"
        set title "Reference ripple at each decision, @CORNER@"
        set grid
        set key bottom right
        set yrange [-1000:700]
        set arrow from graph 0, first 586 to graph 1, first 586 nohead dt 2
        set arrow from graph 0, first -586 to graph 1, first -586 nohead dt 2
        set label "LSB/2" at graph 0.02, first 620
        plot "@DIR@/ripple_start.dat" using 1:2 with linespoints pt 4 title "first four conversions, mid-scale pair (decisions 1 to 40)", \
             "@DIR@/ripple_mid.dat" using 1:2 with linespoints pt 5 title "mid-scale pair after warm-up (decisions 1 to 20)", \
             "@DIR@/ripple_hard.dat" using 1:2 with linespoints pt 7 title "code 160 after code 0", \
             "@DIR@/ripple_zero.dat" using 1:2 with linespoints pt 9 title "code 0 after 1000000000"
    }]
    return [list $corner $worst]
}

# trim code and decision at each clock of the power-up search, for the run
# with the largest untrimmed offset; the top plates are shorted until clock 9
proc plots::trim {spec out} {
    variable data
    lassign [worst_run $spec trim offset_untrimmed_mv 1] folder offset
    set corner [file tail $folder]
    set rows {}
    foreach row [rows [read_log [log_of $folder]] search_clock 3] {
        if {[lindex $row 0] >= 9} {
            lappend rows $row
        }
    }
    write_data [file join $data trim_search.dat] $rows
    gnuplot [string map [list @OUT@ [file join $out trim_search.png] @DIR@ $data @CORNER@ $corner] {
        set terminal pngcairo noenhanced size 640,400 font ",10"
        set output "@OUT@"
        set xlabel "clock after reset release"
        set ylabel "trim code"
        set y2label "decision"
        set y2range [-0.2:3]
        set y2tics 0,1,1
        set ytics nomirror
        set title "Power-up trim search, @CORNER@"
        set grid
        plot "@DIR@/trim_search.dat" using 1:2 with steps lw 2 title "trial code", \
             "@DIR@/trim_search.dat" using 1:3 axes x1y2 with points pt 7 title "decision"
    }]
    return [list $corner $offset]
}

# the model's output spectrum at its worst run
proc plots::spectrum {spec out} {
    lassign [worst_run $spec model sndr_db -1] folder sndr
    set path [file join $folder model_spectrum.txt]
    if {![file readable $path]} {
        error "no spectrum at $path"
    }
    table [read_log $path] 3
    set run [file tail $folder]
    gnuplot [string map [list @OUT@ [file join $out spectrum.png] @FILE@ $path @RUN@ $run @SNDR@ [format %.1f $sndr]] {
        set terminal pngcairo noenhanced size 640,400 font ",10"
        set output "@OUT@"
        set xlabel "frequency (MHz)"
        set ylabel "power (dBFS)"
        set title "Model output spectrum, @RUN@, SNDR @SNDR@ dB, 4096 conversions"
        set yrange [-130:5]
        set xrange [0:4]
        set grid
        plot "@FILE@" using ($2/1e6):3 with lines lw 1 notitle
    }]
    return [list $run $sndr]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/plots.tcl SPEC_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $argv spec out
    file mkdir $out $plots::data
    puts "spectrum: [plots::spectrum $spec $out]"
    puts "ripple: [plots::ripple $spec $out]"
    puts "trim: [plots::trim $spec $out]"
}
