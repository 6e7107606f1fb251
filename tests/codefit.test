package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts codefit.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# ideal 10-bit staircase, 1024 codes over 1.2 V
proc ideal_pairs {volts_list {gain 853.333333} {offset 512.0}} {
    set pairs {}
    foreach v $volts_list {
        lappend pairs [list $v [expr {$gain * $v + $offset}]]
    }
    return $pairs
}

test fit-line "an exact line has no error and its own gain and offset" -body {
    set r [codefit::fit [ideal_pairs {-0.5 -0.2 0.0 0.3 0.55}]]
    list [format %.3f [dict get $r gain]] [format %.3f [dict get $r offset]] [format %.6f [dict get $r error]]
} -result {853.333 512.000 0.000000}

test fit-full-scale "1024 codes over the gain is 1.2 Vpp, not twice or half" -body {
    format %.4f [codefit::full_scale [dict get [codefit::fit [ideal_pairs {-0.5 0.0 0.5}]] gain]]
} -result 1.2000

test fit-outlier-high "one code 3 LSB high shows as the worst error" -body {
    set pairs [ideal_pairs {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.1}]
    lset pairs end 1 [expr {[lindex $pairs end 1] + 3.0}]
    # the fit absorbs the leverage h = 1/8 + (0.1 - 0.0125)^2 / 1.12875 of it
    format %.3f [dict get [codefit::fit $pairs] error]
} -result 2.605

test fit-outlier-low "a code 3 LSB low counts as a positive magnitude" -body {
    set pairs [ideal_pairs {-0.6 -0.4 -0.2 0.0 0.2 0.4 0.6 0.1}]
    lset pairs end 1 [expr {[lindex $pairs end 1] - 3.0}]
    format %.3f [dict get [codefit::fit $pairs] error]
} -result 2.605

test fit-worst-either-order "the larger of two errors wins in either order" -body {
    set base [ideal_pairs {-0.6 -0.3 0.0 0.3 0.6 -0.1 0.1}]
    set a $base
    lset a 5 1 [expr {[lindex $a 5 1] + 1.0}]
    lset a 6 1 [expr {[lindex $a 6 1] - 4.0}]
    set b $base
    lset b 5 1 [expr {[lindex $b 5 1] - 4.0}]
    lset b 6 1 [expr {[lindex $b 6 1] + 1.0}]
    # offset moves by -3/7 and gain by -0.5/0.92, leaving 3.517 at the -4 point
    list [format %.2f [dict get [codefit::fit $a] error]] [format %.2f [dict get [codefit::fit $b] error]]
} -result {3.52 3.52}

test fit-bow "a bowed transfer gives its known residual" -body {
    set pairs {}
    foreach v {-1 0 1} { lappend pairs [list $v [expr {100.0 * $v + 2.0 * $v * $v}]] }
    # line through a parabola sampled at -1, 0, 1: residuals 2/3, -4/3, 2/3
    format %.4f [dict get [codefit::fit $pairs] error]
} -result 1.3333

test fit-falling "codes that fall with the input are refused" -body {
    codefit::full_scale [dict get [codefit::fit [ideal_pairs {-0.5 0.0 0.5} -853.3]] gain]
} -returnCodes error -match glob -result {codes fall*}

test fit-too-few "two points cannot be fitted" -body {
    codefit::fit [ideal_pairs {-0.5 0.5}]
} -returnCodes error -match glob -result {*at least 3*}

test fit-flat "all points at one input are refused" -body {
    codefit::fit {{0.1 600} {0.1 601} {0.1 599}}
} -returnCodes error -match glob -result {*span*}

test read-pairs "conversion lines are read and the rest of the log passed over" -body {
    set path [write_file log_ok.txt "Circuit: adc\nconversion 0 -5.9e-01 8\ntrim_cycles = 44.96\nconversion 1 0.0 512\n\nconversion 2 .59 1015\n"]
    codefit::read_pairs $path
} -result {{-0.59 8.0} {0.0 512.0} {0.59 1015.0}}

test read-missing "a missing log fails" -body {
    codefit::read_pairs [file join [temporaryDirectory] no_such_log.txt]
} -returnCodes error -match glob -result {no log*}

test read-garbled "a garbled number fails" -body {
    codefit::read_pairs [write_file log_bad.txt "conversion 0 0.1 597\nconversion 1 0.2 6x1\n"]
} -returnCodes error -match glob -result {not a number*}

test read-short "a conversion line without its code fails" -body {
    codefit::read_pairs [write_file log_short.txt "conversion 0 0.1 597\nconversion 1 0.2\n"]
} -returnCodes error -match glob -result {expected index*}

test script-no-dir "the post script fails without its run folder" -body {
    set env_saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. scripts codefit.tcl]} out]
    array set ::env $env_saved
    list $status [string match *SIGNOFF_DIR* $out]
} -result {1 1}

test script-empty-run "the post script fails on a log with no conversion" -body {
    set dir [makeDirectory run_empty]
    set fh [open [file join $dir run.log] w]
    puts $fh "Circuit: adc"
    close $fh
    set status [catch {exec env SIGNOFF_DIR=$dir [info nameofexecutable] [file join [file dirname [info script]] .. scripts codefit.tcl]} out]
    list $status [string match *least* $out]
} -result {1 1}

test script-good-run "the post script prints both figures of a clean staircase" -body {
    set dir [makeDirectory run_good]
    set fh [open [file join $dir run.log] w]
    for {set k 0} {$k < 16} {incr k} {
        set volts [expr {-0.59 + $k * 1.18 / 15}]
        puts $fh "conversion $k $volts [expr {round(512 + $volts * 1024 / 1.2)}]"
    }
    close $fh
    set out [exec env SIGNOFF_DIR=$dir [info nameofexecutable] [file join [file dirname [info script]] .. scripts codefit.tcl]]
    regexp {code_error_lsb = ([0-9.]+)\s+fs_vpp = ([0-9.]+)} $out -> error fs
    list [expr {$error <= 0.5}] [format %.2f $fs]
} -result {1 1.20}

cleanupTests
