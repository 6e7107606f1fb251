#!/usr/bin/env tclsh
# Reruns benches with half their step cap and tighter tolerances, beside a run
# with their own settings, and compares the figures.
# Usage: tclsh scripts/converge.tcl OUT_FOLDER CORNER WORKERS BENCH...
# Both runs are nominal (--samples 0): mismatch has no bearing on the step.
# WORKERS 0 makes no runs and summarises the logs that the folder holds.

source [file join [file dirname [info script]] figures.tcl]

namespace eval converge {
    variable config signoff/sar.toml
    variable limits_files {signoff/sar.limits.toml signoff/sar.toml}
    variable workers 3
}

# The settings line of a deck: .param step_cap=1n rel_tol=1e-3 tr_tol=7
proc converge::settings {deck_text} {
    foreach line [split $deck_text \n] {
        if {![regexp -nocase {^\.param\s+(.*step_cap\s*=.*)$} $line -> rest]} continue
        set values [dict create]
        foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            dict set values $name $value
        }
        foreach name {step_cap rel_tol tr_tol} {
            if {![dict exists $values $name]} {
                error "settings line has no $name: '$line'"
            }
        }
        return $values
    }
    error "deck has no .param line with step_cap, rel_tol and tr_tol"
}

# SPICE number with an optional scale suffix, as a double
proc converge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?$} \
              $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Half the step cap, a quarter of reltol and half of trtol (or tight_tr_tol)
proc converge::tightened {values} {
    set cap [expr {[number [dict get $values step_cap]] / 2.0}]
    set rel [expr {[number [dict get $values rel_tol]] / 4.0}]
    set tr [expr {[number [dict get $values tr_tol]] / 2.0}]
    # a deck that cannot run at half its trtol names the trtol of its tighter
    # run, no looser than its own
    if {[dict exists $values tight_tr_tol]} {
        set tr [number [dict get $values tight_tr_tol]]
        if {$tr > [number [dict get $values tr_tol]]} {
            error "tight_tr_tol $tr is looser than tr_tol [dict get $values tr_tol]"
        }
    }
    return [dict create step_cap [format %.4g $cap] rel_tol [format %.4g $rel] tr_tol [format %.4g $tr]]
}

# Figures of one bench from signoff sim's output, as numbers. A vector's
# range over the run (printed LEAST..GREATEST) is no single figure: it goes
# under the key ranges, and the summary lists it as not compared.
proc converge::figures {bench text} {
    set figures [dict create]
    set ranges {}
    foreach {name value} [figures::parse $text $bench] {
        if {[regexp {^(\S+?)\.\.(\S+)$} $value -> least greatest]} {
            number $least
            number $greatest
            lappend ranges $name
            continue
        }
        dict set figures $name [number $value]
    }
    return [dict create scalars $figures ranges $ranges]
}

# Limits of the [[spec]] rows from TOML text: figure -> {max VALUE} or {min VALUE}
proc converge::limits {toml_text} {
    set limits [dict create]
    set figure ""
    set bounds {}
    foreach line [concat [split $toml_text \n] {{[[end]]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$figure ne "" && [llength $bounds] > 0} {
                foreach {kind value} $bounds {
                    dict set limits $figure $kind $value
                }
            }
            set figure ""
            set bounds {}
            set in_spec [regexp {^\s*\[\[spec\]\]} $line]
            continue
        }
        if {![info exists in_spec] || !$in_spec} continue
        if {[regexp {^\s*figure\s*=\s*"([^"]+)"} $line -> name]} {
            set figure $name
        } elseif {[regexp {^\s*(max|min)\s*=\s*([-+0-9.eE]+)} $line -> kind value]} {
            lappend bounds $kind [expr {double($value)}]
        } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
            set figure ""
        }
    }
    return $limits
}

# Allowed move of a figure: a tenth of its margin to the nearest limit, or 5%
# of its value where it has none. Returns {allowed basis}.
proc converge::allowance {value bounds} {
    if {[dict size $bounds] == 0} {
        return [list [expr {0.05 * abs($value)}] "5% of the figure"]
    }
    set margin Inf
    dict for {kind limit} $bounds {
        set room [expr {$kind eq "max" ? $limit - $value : $value - $limit}]
        if {$room < $margin} {set margin $room}
    }
    if {$margin <= 0} {
        return [list 0.0 "no margin"]
    }
    return [list [expr {0.1 * $margin}] "a tenth of the margin"]
}

# One row a figure: name, normal, tight, move, allowed, basis, pass
proc converge::compare {bench normal tight limits} {
    set rows {}
    dict for {name value} $normal {
        if {![dict exists $tight $name]} {
            error "figure $name of $bench is missing from the tighter run"
        }
        set other [dict get $tight $name]
        set bounds [expr {[dict exists $limits $bench.$name] ? [dict get $limits $bench.$name] : {}}]
        lassign [allowance $value $bounds] allowed basis
        set move [expr {abs($other - $value)}]
        # a figure that does not move at all holds, even at zero
        lappend rows [list $name $value $other $move $allowed $basis [expr {$move < $allowed || $move == 0}]]
    }
    return $rows
}

proc converge::finished {key channel} {
    variable running
    variable output
    append output($key) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        append output($key) "\n$message"
        set output($key,failed) 1
    }
    incr running -1
}

# Runs the jobs {key command} a few at a time; returns key -> output
proc converge::run_all {jobs} {
    variable workers
    variable running 0
    variable output
    array unset output
    set queue $jobs
    set total [llength $jobs]
    set done 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job key command
            set output($key) ""
            puts "converge: start $key"
            set channel [open "|$command 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list converge::finished $key $channel]
            incr running
        }
        vwait converge::running
    }
    return [array get output]
}

proc converge::main {folder corner benches} {
    variable config
    variable limits_files
    set toml ""
    foreach file $limits_files {
        set fh [open $file]
        append toml [read $fh] \n
        close $fh
    }
    set limits [limits $toml]

    # The tighter runs take two to three times as long, so they get a
    # configuration of their own that stretches every time-out.
    set long [file join $folder converge.toml]
    set fh [open $long w]
    puts $fh "include = \"$config\"\npatience = 3"
    close $fh

    set jobs {}
    foreach bench $benches {
        set deck [deck_of $config $bench]
        set fh [open $deck]
        set normal [settings [read $fh]]
        close $fh
        set tight [tightened $normal]
        set at {}
        dict for {name value} $tight {
            lappend at --at $name=$value
        }
        set base [list signoff sim -j 1 $long $bench --corner $corner --samples 0]
        lappend jobs [list $bench/normal [concat $base --out [file join $folder $bench normal]]]
        lappend jobs [list $bench/tight [concat $base $at --out [file join $folder $bench tight]]]
        set used($bench) [list $normal $tight]
    }
    # With no workers the runs are not made again: the logs of the last
    # runs in the folder are read, for a summary after a change to it.
    variable workers
    if {$workers > 0} {
        array set output [run_all $jobs]
        foreach bench $benches {
            foreach run {normal tight} {
                set fh [open [file join $folder $bench $run.log] w]
                puts $fh $output($bench/$run)
                close $fh
            }
        }
    } else {
        foreach bench $benches {
            foreach run {normal tight} {
                set fh [open [file join $folder $bench $run.log]]
                set output($bench/$run) [read $fh]
                close $fh
            }
        }
    }

    set lines {}
    set status 0
    foreach bench $benches {
        if {[catch {
            set normal_figures [figures $bench $output($bench/normal)]
            set tight_figures [figures $bench $output($bench/tight)]
            set rows [compare $bench [dict get $normal_figures scalars] \
                          [dict get $tight_figures scalars] $limits]
            set ranges [dict get $normal_figures ranges]
        } message]} {
            puts stderr "converge: $bench: $message"
            set status 1
            continue
        }
        lassign $used($bench) normal tight
        set settings {}
        foreach {name value} [concat $normal $tight] {
            lappend settings $name=$value
        }
        set count [dict size $normal]
        lappend lines "$bench at $corner: [join [lrange $settings 0 $count-1]], then [join [lrange $settings $count end]]"
        foreach row $rows {
            lassign $row name value other move allowed basis pass
            lappend lines [format "  %-22s %12.5g %12.5g  moved %-10.4g allowed %-10.4g (%s) %s" \
                               $name $value $other $move $allowed $basis [expr {$pass ? "ok" : "MOVED"}]]
            if {!$pass} {set status 1}
        }
        foreach name $ranges {
            lappend lines [format "  %-22s not compared: a vector's range over the run" $name]
        }
    }
    set fh [open [file join $folder summary.txt] w]
    puts $fh [join $lines \n]
    close $fh
    puts [join $lines \n]
    return $status
}

# The deck of a [[bench]] entry in the configuration
proc converge::deck_of {config bench} {
    set fh [open $config]
    set text [read $fh]
    close $fh
    set pattern "\\\[\\\[bench\\\]\\\]\\s*\\nname\\s*=\\s*\"$bench\"\\s*\\ndeck\\s*=\\s*\"(\[^\"\]+)\""
    if {![regexp $pattern $text -> deck]} {
        error "no bench $bench with a deck in $config"
    }
    return $deck
}

if {[info exists argv0] && [file tail $argv0] eq "converge.tcl"} {
    if {[llength $argv] < 4 || ![string is integer -strict [lindex $argv 2]]} {
        puts stderr "usage: converge.tcl OUT_FOLDER CORNER WORKERS BENCH..."
        exit 2
    }
    set benches [lassign $argv folder corner converge::workers]
    file mkdir $folder
    if {[catch {converge::main $folder $corner $benches} status]} {
        puts stderr "converge: $status"
        exit 1
    }
    exit $status
}
