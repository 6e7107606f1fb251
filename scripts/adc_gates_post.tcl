#!/usr/bin/env tclsh
# Post script of the gate-level bench: the staircase's code error, and power
# with the controller's cells counted from the kit's Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here codefit.tcl]
source [file join $here ctrl_power.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "adc_gates_post: $name is not set"
        exit 2
    }
}

if {[catch {
    set log [file join $env(SIGNOFF_DIR) run.log]
    set result [codefit::fit [codefit::read_pairs $log]]
    set fs [codefit::full_scale [dict get $result gain]]

    set fh [open $log]
    set text [read $fh]
    close $fh
    set analog [ctrlpower::read_figure $text analog_mw]
    set lines [ctrlpower::read_figure $text lines_mw]
    set netlist [file join $ctrlpower::root build synth sar_ctrl.v]
    set controller [ctrlpower::run $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $netlist]
} message]} {
    puts stderr "adc_gates_post: $message"
    exit 1
}

puts [format "code_error_lsb = %.4f" [dict get $result error]]
puts [format "fs_vpp = %.5f" $fs]
puts [format "controller_mw = %.4f" $controller]
puts [format "power_mw = %.4f" [expr {$analog + $lines + $controller}]]
