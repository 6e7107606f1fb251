#!/usr/bin/env tclsh
# Writes the ripple bench's stimulus: the SAR sequence of a fixed list of
# codes as a d_source vector file, and the matching input sources.
# Usage: tclsh scripts/ripple_stimulus.tcl OUT_FOLDER

set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: ripple_stimulus.tcl OUT_FOLDER"
    exit 2
}
file mkdir $folder

# Warm-up about mid scale, as the ADC converts continuously, until the
# references stop moving from one conversion to the next; then the measured
# mid-scale pair, 0111111111 and 1000000000, then code 0, whose upper bits
# all go one way, then the upper side of the 159/160 transition. The first
# four warm-up conversions are the mid-scale pair from the start of
# conversion, and are measured too.
set warmup 10
set codes {}
for {set k 0} {$k < $warmup / 2} {incr k} { lappend codes 511 512 }
lappend codes 511 512 0 160
set pair_first $warmup
set zero [expr {$warmup + 2}]
set worst [expr {$warmup + 3}]
set first_clock 4
set period 7.8125e-9
set lsb [expr {1.2 / 1024}]
# The controller's outputs are valid 1.5 ns after the falling edge at the
# slow library. The lines start 1.4 ns after it, so that with the bridge edge
# and the 500 ohm drive they cross half way near 1.5 ns at every corner.
set delay 1.4e-9

proc falling {n} {
    global period
    return [expr {1.05e-9 + ($n + 0.5) * $period}]
}

set signals [list sample top_short comp_en]
foreach side {p n} width {9 8} {
    foreach level {hi lo} {
        for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
            lappend signals dac${side}_${level}_$i
        }
    }
}

proc state_line {time levels} {
    global signals
    set fields [list [format %.6e $time]]
    foreach name $signals {
        lappend fields [expr {[dict get $levels $name] ? "1s" : "0s"}]
    }
    return [join $fields " "]
}

set levels [dict create]
foreach name $signals { dict set levels $name 0 }
dict set levels sample 1

set lines [list "* SAR sequence for codes $codes" "* [join $signals]" [state_line 0 $levels]]
set conversion 0
foreach code $codes {
    set start [expr {$first_clock + 16 * $conversion}]

    # sampling edge
    dict set levels sample 0
    dict set levels comp_en 1
    lappend lines [state_line [expr {[falling [expr {$start + 5}]] + $delay}] $levels]

    # decisions 1 to 8 move C7 to C0, decision 9 the P-side dummy
    for {set decision 1} {$decision <= 9} {incr decision} {
        set bit [expr {($code >> (10 - $decision)) & 1}]
        if {$decision <= 8} {
            set cap [expr {8 - $decision}]
            dict set levels dacp_hi_$cap $bit
            dict set levels dacp_lo_$cap [expr {!$bit}]
            dict set levels dacn_hi_$cap [expr {!$bit}]
            dict set levels dacn_lo_$cap $bit
        } else {
            dict set levels dacp_hi_8 $bit
            dict set levels dacp_lo_8 [expr {!$bit}]
        }
        lappend lines [state_line [expr {[falling [expr {$start + 5 + $decision}]] + $delay}] $levels]
    }

    # back to tracking
    foreach name $signals { dict set levels $name 0 }
    dict set levels sample 1
    lappend lines [state_line [expr {[falling [expr {$start + 15}]] + $delay}] $levels]
    incr conversion
}

set fh [open [file join $folder ripple_sequence.txt] w]
puts $fh [join $lines \n]
close $fh

# inputs: each conversion's input lies half an LSB above its code, and moves
# during the previous conversion's decisions
set points_p [list 0 [expr {0.6 + ([lindex $codes 0] - 511.5) * $lsb / 2}]]
set points_n [list 0 [expr {0.6 - ([lindex $codes 0] - 511.5) * $lsb / 2}]]
for {set k 1} {$k < [llength $codes]} {incr k} {
    set move [falling [expr {$first_clock + 16 * $k - 3}]]
    set before [expr {([lindex $codes [expr {$k - 1}]] - 511.5) * $lsb}]
    set after [expr {([lindex $codes $k] - 511.5) * $lsb}]
    lappend points_p $move [expr {0.6 + $before / 2}] [expr {$move + 1e-9}] [expr {0.6 + $after / 2}]
    lappend points_n $move [expr {0.6 - $before / 2}] [expr {$move + 1e-9}] [expr {0.6 - $after / 2}]
}

set fh [open [file join $folder ripple_stimulus.spice] w]
puts $fh "* ripple bench stimulus, written by scripts/ripple_stimulus.tcl"
puts $fh ".param first_clock=$first_clock conversions=[llength $codes] pair_first=$pair_first zero=$zero worst=$worst"
puts $fh "vinp inp_src 0 pwl([join [lmap value $points_p {format %.6e $value}]])"
puts $fh "vinn inn_src 0 pwl([join [lmap value $points_n {format %.6e $value}]])"
close $fh
