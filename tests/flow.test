package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts flow.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc marker {type layer} {
    return "  violation type: $type\n    srcs: net:_042_ net:_117_ \n    bbox = ( 21.5, 40.12 ) - ( 21.64, 40.4 ) on Layer $layer\n"
}

proc route_log {drc antenna} {
    return "\[INFO DRT-0199\]   Number of violations = 7.\n\[INFO DRT-0199\]   Number of violations = $drc.\n\[INFO DRT-0198\] Complete detail routing.\n\[INFO ANT-0002\] Found 5 net violations.\n\[INFO ANT-0002\] Found $antenna net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n"
}

# one corner's timing file, with lines replaced or left out by name
proc timing_text {{changes {}}} {
    set lines [dict create \
        setup "setup_slack_ns = -0.1250" \
        hold "hold_slack_ns = 0.3100" \
        comp_slack "comp_slack_ns = 0.2440" \
        comp_max_delay "comp_max_delay_ns = 2.0" \
        comp_path "comp_path_ns = 1.1010" \
        period "period_ns = 7.8125" \
        load "load dacp_hi\[7\] 1.25e-14" \
        comp_wire "load comp 2.59e-15" \
        comp_pin "comp_pin sky130_fd_sc_hd__buf_4 A X"]
    dict for {key line} $changes {
        if {$line eq ""} {
            dict unset lines $key
        } else {
            dict set lines $key $line
        }
    }
    return "[join [dict values $lines] \n]\n"
}

# drc report
test drc-clean "a clean route leaves an empty report" -body {
    flow::drc_markers [write_file drc_clean.rpt ""]
} -result 0

test drc-count "each three-line entry is one violation" -body {
    flow::drc_markers [write_file drc_two.rpt "[marker Short met1][marker {Metal Spacing} met2]"]
} -result 2

test drc-missing "a missing report fails" -body {
    flow::drc_markers [file join [temporaryDirectory] no_such.rpt]
} -returnCodes error -match glob -result "no report at *"

test drc-garbled "a line of another form fails" -body {
    flow::drc_markers [write_file drc_bad.rpt "[marker Short met1]  3 violations\n"]
} -returnCodes error -match glob -result "unparsed line *"

test drc-truncated "an entry without its box fails" -body {
    flow::drc_markers [write_file drc_cut.rpt "  violation type: Short\n    srcs: net:_042_\n"]
} -returnCodes error -match glob -result "*ends inside a violation"

# violations
test violations-sum "router markers and antenna nets add up" -body {
    flow::violations [write_file drc_one.rpt [marker Short met1]] [write_file route1.log [route_log 1 2]]
} -result 3

test violations-last "the last router and antenna counts are the ones read" -body {
    flow::violations [write_file drc_none.rpt ""] [write_file route0.log [route_log 0 0]]
} -result 0

test violations-disagree "a report that differs from the router's count fails" -body {
    flow::violations [write_file drc_none2.rpt ""] [write_file route3.log [route_log 3 0]]
} -returnCodes error -match glob -result "*lists 0 violations, the router logged 3"

test violations-no-antenna "a log without the antenna check fails" -body {
    flow::violations [write_file drc_none3.rpt ""] \
        [write_file route_noant.log "\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result "no line matching *ANT-0002*"

# timing
test timing-read "both slacks and a load are read with their signs" -body {
    set t [flow::read_timing [write_file slow.txt [timing_text]]]
    list [dict get $t setup] [dict get $t hold] [dict get $t loads dacp_hi\[7\]]
} -result {-0.1250 0.3100 1.25e-14}

test timing-comp "the comp lines are read: slack, delay, period, wire and cells" -body {
    set t [flow::read_timing [write_file comp.txt [timing_text {
        comp_pin2 "comp_pin sky130_fd_sc_hd__a22o_1 A2 X"
        latch "comp_pin sky130_fd_sc_hd__conb_1 HI -"}]]]
    list [dict get $t comp_slack] [dict get $t comp_max_delay] [dict get $t comp_path] [dict get $t period] \
        [dict get $t loads comp] [dict get $t comp_pins]
} -result {0.2440 2.0 1.1010 7.8125 2.59e-15 {{sky130_fd_sc_hd__buf_4 A X} {sky130_fd_sc_hd__a22o_1 A2 X} {sky130_fd_sc_hd__conb_1 HI {}}}}

test timing-no-comp-path "a session without the comp path fails" -body {
    flow::read_timing [write_file nopath.txt [timing_text {comp_path ""}]]
} -returnCodes error -result "no comp path and setup in [file join [temporaryDirectory] nopath.txt]"

test timing-unrouted "a port net without parasitics fails" -body {
    flow::read_timing [write_file unrouted.txt [timing_text {load "load sample 0"}]]
} -returnCodes error -result "load of sample in [file join [temporaryDirectory] unrouted.txt] is not a capacitance: 0"

test timing-no-comp-slack "a session that found no comp path fails" -body {
    flow::read_timing [write_file nocomp.txt [timing_text {comp_slack ""}]]
} -returnCodes error -result "no setup slack from comp in [file join [temporaryDirectory] nocomp.txt]"

test timing-no-comp-cell "a comp net without cells fails" -body {
    flow::read_timing [write_file nocell.txt [timing_text {comp_pin ""}]]
} -returnCodes error -result "no cell on comp in [file join [temporaryDirectory] nocell.txt]"

test timing-no-comp-wire "a comp net without its wire fails" -body {
    flow::read_timing [write_file nowire.txt [timing_text {comp_wire ""}]]
} -returnCodes error -result "no wire load of comp in [file join [temporaryDirectory] nowire.txt]"

test timing-comp-delay-garbled "a comp delay that is no number fails" -body {
    flow::read_timing [write_file delay.txt [timing_text {comp_max_delay "comp_max_delay_ns = \$comp_max_delay"}]]
} -returnCodes error -match glob -result "max input delay of comp in * is not a finite time: *"

test timing-infinite "an unconstrained design's slack fails" -body {
    flow::read_timing [write_file inf.txt "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n"]
} -returnCodes error -match glob -result "setup slack * not a finite time*"

test timing-no-hold "a missing hold slack fails" -body {
    flow::read_timing [write_file nohold.txt "setup_slack_ns = 0.2\n"]
} -returnCodes error -result "no hold slack in [file join [temporaryDirectory] nohold.txt]"

test timing-garbled "an unparsed line fails" -body {
    flow::read_timing [write_file garbled.txt "setup_slack_ns = 0.2\nhold_slack_ns = 0.1\nError: no scene\n"]
} -returnCodes error -match glob -result "unparsed line *"

test timing-missing "a corner without its file fails" -body {
    flow::read_timing [file join [temporaryDirectory] timing_fast.txt]
} -returnCodes error -match glob -result "no report at *"

# room on comp
test comp-window "limit is the SDC's delay plus the slack, t_comp the rest of the half period" -body {
    set window [flow::comp_window {comp_slack 0.25 comp_max_delay 2.0 comp_path 1.2 period 7.8125}]
    list [format %.5f [dict get $window limit]] [format %.5f [dict get $window t_comp]]
} -result {2.25000 1.65625}

test comp-window-negative "a comp path that misses setup leaves less than the SDC's delay" -body {
    set window [flow::comp_window {comp_slack -0.30 comp_max_delay 2.0 comp_path 1.2 period 7.8125}]
    list [format %.5f [dict get $window limit]] [format %.5f [dict get $window t_comp]]
} -result {1.70000 2.20625}

test comp-window-path "a capture clock later than the clock point gives t_comp no credit" -body {
    set window [flow::comp_window {comp_slack 0.458 comp_max_delay 2.4 comp_path 1.101 period 7.8125}]
    list [format %.5f [dict get $window limit]] [format %.5f [dict get $window t_comp]]
} -result {2.85800 1.10100}

# comp as the registers take it
proc capture_windows {tt ss_cold ff_hot} {
    return [dict create tt [dict create t_comp $tt] ss_cold [dict create t_comp $ss_cold] \
        ff_hot [dict create t_comp $ff_hot]]
}

test capture-params "each corner's t_comp lands under its own name" -body {
    set text [flow::spice_capture [capture_windows 0.6475 1.1013 0.4107] "tclsh x"]
    regexp -line {^\.param t_comp_tt=\S+ t_comp_ss_cold=\S+ t_comp_ff_hot=\S+$} $text line
    set line
} -result {.param t_comp_tt=0.647n t_comp_ss_cold=1.101n t_comp_ff_hot=0.411n}

test capture-order "unequal figures in another order keep their corners" -body {
    set text [flow::spice_capture [dict create ff_hot {t_comp 0.4} ss_cold {t_comp 1.3} tt {t_comp 0.7}] "tclsh x"]
    regexp -line {^\.param t_comp_tt=.*$} $text line
    set line
} -result {.param t_comp_tt=0.700n t_comp_ss_cold=1.300n t_comp_ff_hot=0.400n}

test capture-bridge "comp is delayed by t_comp on both edges, on top of the bridge's 50 ps" -body {
    set text [flow::spice_capture [capture_windows 0.6 1.1 0.4] "tclsh x"]
    list [regexp {rise_delay=\{50p \+ t_comp\} fall_delay=\{50p \+ t_comp\}} $text] \
        [regexp {vdd < 1.75 \? t_comp_ss_cold : vdd > 1.85 \? t_comp_ff_hot : t_comp_tt} $text]
} -result {1 1}

test capture-missing "a corner without its timing fails" -body {
    flow::spice_capture [dict create tt {t_comp 0.6} ff_hot {t_comp 0.4}] "tclsh x"
} -returnCodes error -result "no comp window at ss_cold"

test capture-outside "a t_comp beyond the half period fails" -body {
    flow::spice_capture [capture_windows 0.6 4.2 0.4] "tclsh x"
} -returnCodes error -result "t_comp at ss_cold is outside the half period: 4.2 ns"

# worst over the corners
test worst-order "the smaller slack wins in either order, setup and hold apart" -body {
    set slow {setup -0.20 hold 0.40}
    set fast {setup 0.90 hold 0.05}
    list [flow::worst [list $slow $fast]] [flow::worst [list $fast $slow]]
} -result {{setup -0.20 hold 0.05} {setup -0.20 hold 0.05}}

test worst-none "no corner at all fails" -body {
    flow::worst {}
} -returnCodes error -result "no corner was timed"

# routed loads
test loads-spice "femtofarads on the deck's net names, command on the first line" -body {
    set loads {}
    foreach port [flow::analog_ports] { dict set loads $port 1.0e-15 }
    dict set loads dacp_hi\[7\] 2.345e-14
    set lines [split [flow::spice_loads $loads "tclsh scripts/flow.tcl"] \n]
    list [lindex $lines 0] [lsearch -inline $lines "croute_dacp_hi_7 *"] [llength [lsearch -all $lines c*]]
} -result {{* generated by tclsh scripts/flow.tcl} {croute_dacp_hi_7 dacp_hi_7 vss 23.45f} 45}

test loads-missing "a port without a load fails" -body {
    flow::spice_loads {sample 1e-15} "tclsh scripts/flow.tcl"
} -returnCodes error -result "no routed load for top_short"

# routed comp net
set kit_text [join {
    "* made-up cells in the kit's form"
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    "X1 Y B a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"
    ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X"
    "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    ".ends"
} \n]

test comp-spice "each cell input on comp, its other inputs low, and the wire in femtofarads" -body {
    set text [flow::spice_comp {{sky130_fd_sc_hd__nand2_1 B Y} {sky130_fd_sc_hd__buf_4 A X}} 2.345e-15 \
        [write_file kit.spice $kit_text] "tclsh scripts/flow.tcl"]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -inline -all $lines x*] [lsearch -inline $lines c*] \
        [lsearch -inline $lines ".subckt routed_comp_sky130_fd_sc_hd__nand2_1 *"]
} -result {{* generated by tclsh scripts/flow.tcl} {.subckt routed_comp comp vss dvdd} {{xload_1 vss comp vss vss dvdd dvdd out_1_Y routed_comp_sky130_fd_sc_hd__nand2_1} {xload_2 comp vss vss dvdd dvdd out_2_X routed_comp_sky130_fd_sc_hd__buf_4}} {cwire comp vss 2.35f} {.subckt routed_comp_sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y}}

test comp-spice-junctions "every transistor of the copied cells gets junction areas" -body {
    set text [flow::spice_comp {{sky130_fd_sc_hd__nand2_1 A Y}} 1e-15 [write_file kit2.spice $kit_text] x]
    lsearch -inline -all [split $text \n] X1*
} -result {{X1 Y B a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88}}

test comp-spice-missing-cell "a cell that the kit's file lacks fails" -body {
    flow::spice_comp {{sky130_fd_sc_hd__buf_12 A X}} 1e-15 [write_file kit3.spice $kit_text] x
} -returnCodes error -match glob -result "cell sky130_fd_sc_hd__buf_12 has no subcircuit in *"

test comp-spice-wrong-pin "a pin that the cell lacks fails" -body {
    flow::spice_comp {{sky130_fd_sc_hd__buf_4 B X}} 1e-15 [write_file kit4.spice $kit_text] x
} -returnCodes error -result "cell sky130_fd_sc_hd__buf_4 has no pin B"

test comp-spice-no-wire "an unannotated comp wire fails" -body {
    flow::spice_comp {{sky130_fd_sc_hd__buf_4 A X}} 0 [write_file kit5.spice $kit_text] x
} -returnCodes error -result "wire load of comp is not a capacitance: 0"

cleanupTests
