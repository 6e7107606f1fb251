#!/usr/bin/env tclsh
# Code error of a staircase conversion after a best-fit gain and offset.
# As a bench post script it reads the run's log in $SIGNOFF_DIR and prints
# code_error_lsb and fs_vpp.

namespace eval codefit {
    namespace export read_pairs fit
}

# Reads the "conversion INDEX VOLTS CODE" lines that the deck echoes into its
# log; every other line of the log is passed over.
proc codefit::read_pairs {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set pairs {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "conversion"} continue
        if {[llength $fields] != 4} {
            error "expected index, volts and code in line '$line'"
        }
        foreach field [lrange $fields 1 end] {
            if {![regexp $number $field]} {
                error "not a number: '$field' in line '$line'"
            }
        }
        lappend pairs [list [expr {double([lindex $fields 2])}] [expr {double([lindex $fields 3])}]]
    }
    return $pairs
}

# Least-squares line code = gain * volts + offset; returns gain (codes a volt),
# offset (codes) and the largest magnitude of code minus line (LSB).
proc codefit::fit {pairs} {
    set n [llength $pairs]
    if {$n < 3} {
        error "a fit needs at least 3 points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 1e-12 * $n * $sxx} {
        error "inputs do not span a range"
    }
    set gain [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    set worst 0.0
    foreach pair $pairs {
        lassign $pair x y
        set error [expr {abs($y - ($gain * $x + $offset))}]
        if {$error > $worst} {set worst $error}
    }
    return [dict create gain $gain offset $offset error $worst]
}

# 1024 codes over the fitted slope
proc codefit::full_scale {gain} {
    if {$gain <= 0} {
        error "codes fall as the input rises (gain $gain)"
    }
    return [expr {1024.0 / $gain}]
}

if {[info exists argv0] && [file tail $argv0] eq "codefit.tcl"} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "codefit: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {
        set result [codefit::fit [codefit::read_pairs [file join $env(SIGNOFF_DIR) run.log]]]
        set fs [codefit::full_scale [dict get $result gain]]
    } message]} {
        puts stderr "codefit: $message"
        exit 1
    }
    puts [format "code_error_lsb = %.4f" [dict get $result error]]
    puts [format "fs_vpp = %.5f" $fs]
}
