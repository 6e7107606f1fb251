#!/usr/bin/env tclsh
# Stock OpenROAD flow on sar_ctrl to the routed design, its violations and
# worst slacks, the routed loads of the analog lines and of comp for the ADC
# benches, and the room that the routed comp paths leave the comparator.

source [file join [file dirname [info script]] junctions.tcl]

namespace eval flow {
    # corner, Liberty: the flow's own two, then the library nearest each
    # corner of the ADC, for the time at which the registers take comp there
    variable corners {slow sky130_fd_sc_hd__ss_n40C_1v60 fast sky130_fd_sc_hd__ff_n40C_1v95}
    variable adc_corners {tt sky130_fd_sc_hd__tt_025C_1v80 ss_cold sky130_fd_sc_hd__ss_n40C_1v76
        ff_hot sky130_fd_sc_hd__ff_100C_1v95}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc flow::count {value what} {
    if {![string is digit -strict $value]} {
        error "$what is not a count: $value"
    }
    return [scan $value %d]
}

# The detailed router's DRC report holds three lines a violation and is
# empty when the routing is clean.
proc flow::drc_markers {path} {
    set markers 0
    set expect type
    foreach line [split [flow::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        switch -regexp -- $line {
            {^violation type: \S} {set next type}
            {^srcs:} {set next srcs}
            {^bbox = \( [-0-9.e]+, [-0-9.e]+ \) - \( [-0-9.e]+, [-0-9.e]+ \) on Layer \S+$} {set next bbox}
            default {error "unparsed line in $path: $line"}
        }
        if {$next ne $expect} {
            error "DRC report $path has a $next line where a $expect line belongs"
        }
        switch $next {
            type {incr markers; set expect srcs}
            srcs {set expect bbox}
            bbox {set expect type}
        }
    }
    if {$expect ne "type"} {
        error "DRC report $path ends inside a violation"
    }
    return $markers
}

# The last count of a message in a log: DRT-0199 after the router's final
# iteration, ANT-0002 from the antenna check that follows it.
proc flow::last_count {path pattern} {
    set found ""
    foreach line [split [flow::read_text $path] \n] {
        if {[regexp $pattern $line -> value]} {
            set found [flow::count $value "$pattern in $path"]
        }
    }
    if {$found eq ""} {
        error "no line matching $pattern in $path"
    }
    return $found
}

# DRC markers left by the detailed router plus nets that break the antenna
# rule after it, both read from the routing step
proc flow::violations {drc_report route_log} {
    set markers [flow::drc_markers $drc_report]
    set logged [flow::last_count $route_log {\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$}]
    if {$markers != $logged} {
        error "DRC report $drc_report lists $markers violations, the router logged $logged"
    }
    set antenna [flow::last_count $route_log {\[INFO ANT-0002\] Found (\S+) net violations}]
    return [expr {$markers + $antenna}]
}

# One corner's timing as the session below writes it: "setup_slack_ns = X",
# "hold_slack_ns = X", a "load NET FARADS" line for each analog port and for
# comp, a "comp_pin CELL PIN OUTPUTS" line for each cell input on comp, the
# worst setup slack from comp, comp's max input delay, the longest comp path
# plus setup and the clock period.
proc flow::read_timing {path} {
    variable number
    set timing [dict create loads {} comp_pins {}]
    # line name, key, what it is
    set times {
        setup_slack_ns setup {setup slack}
        hold_slack_ns hold {hold slack}
        comp_slack_ns comp_slack {setup slack from comp}
        comp_max_delay_ns comp_max_delay {max input delay of comp}
        comp_path_ns comp_path {comp path and setup}
        period_ns period {clock period}
    }
    set keys {}
    foreach {name kind what} $times {
        dict set keys $name [list $kind $what]
    }
    foreach line [split [flow::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [dict exists $keys $name]} {
            lassign [dict get $keys $name] kind what
            if {![regexp $number $value] || abs($value) > 1e3} {
                error "$what in $path is not a finite time: $value"
            }
            if {[dict exists $timing $kind]} {
                error "two lines of $name in $path"
            }
            dict set timing $kind $value
        } elseif {[regexp {^comp_pin (sky130_fd_sc_hd__\w+) (\w+) (\S+)$} $line -> cell pin outputs]} {
            set outputs [expr {$outputs eq "-" ? {} : [split $outputs ,]}]
            dict lappend timing comp_pins [list $cell $pin $outputs]
        } elseif {[regexp {^load (\S+) (\S+)$} $line -> net value]} {
            # an unannotated net would read 0
            if {![regexp $number $value] || $value <= 0 || $value > 1e-11} {
                error "load of $net in $path is not a capacitance: $value"
            }
            dict set timing loads $net $value
        } else {
            error "unparsed line in $path: $line"
        }
    }
    foreach {name kind what} $times {
        if {![dict exists $timing $kind]} {
            error "no $what in $path"
        }
    }
    if {![llength [dict get $timing comp_pins]]} {
        error "no cell on comp in $path"
    }
    if {![dict exists $timing loads comp]} {
        error "no wire load of comp in $path"
    }
    return $timing
}

# The worst setup and hold slack over the corners' timing dicts
proc flow::worst {timings} {
    if {![llength $timings]} {
        error "no corner was timed"
    }
    set worst {}
    foreach timing $timings {
        foreach kind {setup hold} {
            set value [dict get $timing $kind]
            if {![dict exists $worst $kind] || $value < [dict get $worst $kind]} {
                dict set worst $kind $value
            }
        }
    }
    return $worst
}

proc flow::analog_ports {} {
    set ports {sample top_short comp_en trimh}
    foreach {bus width} {trim 7 dacp_hi 9 dacp_lo 9 dacn_hi 8 dacn_lo 8} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend ports "$bus\[$bit\]"
        }
    }
    return $ports
}

# One capacitor to vss a port, named as the net in the ADC decks (dacp_hi_7)
proc flow::spice_loads {loads command} {
    set lines [list "* generated by $command" \
        "* routed wire capacitance of the controller's analog outputs, OpenRCX at the flow's nominal rules"]
    foreach port [flow::analog_ports] {
        if {![dict exists $loads $port]} {
            error "no routed load for $port"
        }
        set net [string map {\[ _ \] {}} $port]
        lappend lines [format "croute_%s %s vss %.2ff" $net $net [expr {[dict get $loads $port] * 1e15}]]
    }
    return "[join $lines \n]\n"
}

# The room on comp at one corner: the largest max input delay that leaves
# the comp paths zero setup slack, and t_comp, what is left of the half
# period from the falling edge that captures comp. Both count from the clock
# point of the SDC's port delays. t_comp is never less than the longest comp
# path plus setup, so a capture clock that lags that point earns no time.
proc flow::comp_window {timing} {
    set limit [expr {[dict get $timing comp_max_delay] + [dict get $timing comp_slack]}]
    set t_comp [expr {max([dict get $timing period] / 2.0 - $limit, [dict get $timing comp_path])}]
    return [dict create limit $limit t_comp $t_comp]
}

# comp as the controller's registers take it, for the d_cosim benches: an
# adc_bridge that passes comp t_comp late, so that the controller reads it as
# it stood t_comp before the falling edge. windows holds the comp_window of
# each ADC corner. A run at 1.71 V takes the ss_cold figure and one at 1.89 V
# the ff_hot figure, so the crossed corners at those supplies are timed as
# the slow and the fast corner.
proc flow::spice_capture {windows command} {
    set params {}
    foreach corner {tt ss_cold ff_hot} {
        if {![dict exists $windows $corner]} {
            error "no comp window at $corner"
        }
        set t_comp [dict get $windows $corner t_comp]
        if {$t_comp <= 0 || $t_comp >= 3.9} {
            error "t_comp at $corner is outside the half period: $t_comp ns"
        }
        lappend params [format "t_comp_%s=%.3fn" $corner $t_comp]
    }
    return [join [list "* generated by $command" \
        "* t_comp at each corner of the ADC: the longest routed path from the comp port to a register" \
        "* plus its setup, with the 5% derate, at the kit's library nearest the corner" \
        ".param [join $params]" \
        ".param t_comp={vdd < 1.75 ? t_comp_ss_cold : vdd > 1.85 ? t_comp_ff_hot : t_comp_tt}" \
        ".model comp_capture adc_bridge(in_low={vdd/2} in_high={vdd/2}" \
        "+ rise_delay={50p + t_comp} fall_delay={50p + t_comp})"] \n]\n
}

# Pin order and lines of the kit's cells named in cells, from its SPICE file
proc flow::kit_cells {path cells} {
    set found [junctions::cells $path]
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "cell $cell has no subcircuit in $path"
        }
    }
    return [dict filter $found script {cell body} {expr {$cell in $cells}}]
}

# The routed comp net as the subcircuit routed_comp (comp vss dvdd): each cell
# input on it as the kit's cell on transistors, its other inputs low, and the
# wire as one capacitor. The cells get names of their own here, so the file
# can sit beside the synthesised netlist's copies.
proc flow::spice_comp {pins wire cells_path command} {
    variable number
    if {![llength $pins]} {
        error "no cell on comp"
    }
    if {![regexp $number $wire] || $wire <= 0 || $wire > 1e-11} {
        error "wire load of comp is not a capacitance: $wire"
    }
    set types [lsort -unique [lmap entry $pins {lindex $entry 0}]]
    set cells [flow::kit_cells $cells_path $types]
    set supplies {VGND vss VNB vss VPWR dvdd VPB dvdd}

    set lines [list "* generated by $command" \
        "* routed comp net of the controller: its cell inputs on transistors, and its wire from OpenRCX at the flow's nominal rules" \
        ".subckt routed_comp comp vss dvdd"]
    set count 0
    foreach entry $pins {
        lassign $entry type pin outputs
        incr count
        set nets {}
        foreach cell_pin [dict get $cells $type pins] {
            if {[dict exists $supplies $cell_pin]} {
                lappend nets [dict get $supplies $cell_pin]
            } elseif {$cell_pin eq $pin} {
                lappend nets comp
            } elseif {$cell_pin in $outputs} {
                lappend nets "out_${count}_$cell_pin"
            } else {
                lappend nets vss
            }
        }
        if {"comp" ni $nets} {
            error "cell $type has no pin $pin"
        }
        lappend lines "xload_$count [join $nets] routed_comp_$type"
    }
    lappend lines [format "cwire comp vss %.2ff" [expr {$wire * 1e15}]] ".ends routed_comp" "" \
        "* the kit's cells, with junction areas added"
    foreach type $types {
        set body [dict get $cells $type lines]
        set first [lindex $body 0]
        regsub -nocase {^(\.subckt\s+)} $first "\\1routed_comp_" first
        lappend lines $first {*}[lrange $body 1 end]
    }
    return "[join $lines \n]\n"
}

# Timing session of one corner, with only that corner's Liberty loaded
proc flow::timing_script {results liberty sdc out report} {
    set ports [flow::analog_ports]
    return [string map [list @RESULTS@ $results @LIBERTY@ $liberty @SDC@ $sdc @OUT@ $out \
        @REPORT@ $report @PORTS@ [list $ports]] {
read_db @RESULTS@/6_final.odb
read_liberty @LIBERTY@
read_spef @RESULTS@/6_final.spef
set ::clock_tree_built 1
read_sdc @SDC@
# the SDC's set_load is timed rightly only once the SPEF is read again
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > @REPORT@
report_checks -path_delay min -group_path_count 5 -digits 3 >> @REPORT@
report_check_types -max_slew -max_capacitance -max_fanout -violators >> @REPORT@
report_checks -from [get_ports comp] -path_delay max -fields {slew cap fanout} -digits 3 >> @REPORT@

set scene [sta::cmd_scene]
set fh [open @OUT@ w]
puts $fh "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $fh "hold_slack_ns = [format %.4f [worst_slack -min]]"

# comp paths, against the SDC's own comp delay and period
set ends [find_timing_paths -from [get_ports comp] -path_delay max -group_path_count 1]
if {[llength $ends] != 1 || [[lindex $ends 0] is_unconstrained]} {
    error "no constrained path from comp"
}
puts $fh "comp_slack_ns = [format %.4f [sta::time_sta_ui [[lindex $ends 0] slack]]]"
puts $fh "comp_max_delay_ns = $::comp_max_delay"

# the longest comp path from the port plus its flop's setup, with no credit
# for a capture clock later than the SDC's clock point
set comp_path 0.0
foreach end [find_timing_paths -from [get_ports comp] -path_delay max -group_path_count 200 -endpoint_path_count 2] {
    set from_port [expr {[$end data_arrival_time] - [[[$end path] start_path] arrival] + [$end margin]}]
    set comp_path [expr {max($comp_path, [sta::time_sta_ui $from_port])}]
}
puts $fh "comp_path_ns = [format %.4f $comp_path]"
puts $fh "period_ns = $::period"

# the net on a port keeps the port's name
foreach port [concat @PORTS@ comp] {
    set net [get_nets -quiet $port]
    if {[llength $net] != 1} {
        error "no net $port"
    }
    puts $fh "load $port [$net wire_capacitance $scene max]"
}

# cell inputs on comp, with their cells' outputs
foreach iterm [[[ord::get_db_block] findNet comp] getITerms] {
    set master [[$iterm getInst] getMaster]
    set outputs {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL" && [$mterm getIoType] eq "OUTPUT"} {
            lappend outputs [$mterm getName]
        }
    }
    if {![llength $outputs]} {
        set outputs -
    }
    puts $fh "comp_pin [$master getName] [[$iterm getMTerm] getName] [join $outputs ,]"
}
close $fh
}]
}

proc flow::run {root} {
    variable corners
    variable adc_corners
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow work]
    }
    file delete -force $work
    file mkdir $work

    # stock flow, two cores
    set log [file join $work make.log]
    set start [clock seconds]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
        error "the flow failed, see $log"
    }
    set wall [expr {[clock seconds] - $start}]
    set stem sky130hd/sar_ctrl/base
    set results [file join $work results $stem]

    set violations [flow::violations [file join $work reports $stem 5_route_drc.rpt] \
        [file join $work logs $stem 5_2_route.log]]

    # each corner in its own session
    set timings {}
    set windows {}
    foreach {corner liberty} [concat $corners $adc_corners] {
        set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $liberty.lib]
        set out [file join $work timing_$corner.txt]
        set script [file join $work timing_$corner.tcl]
        set fh [open $script w]
        puts $fh [flow::timing_script $results $lib [file join $root flow sar_ctrl.sdc] $out \
            [file join $work timing_$corner.rpt]]
        close $fh
        file delete $out
        if {[catch {exec openroad -no_init -threads 1 -exit $script >& [file join $work timing_$corner.log]}]} {
            error "the $corner timing session failed, see [file join $work timing_$corner.log]"
        }
        set timing [flow::read_timing $out]
        if {[dict exists $corners $corner]} {
            lappend timings $timing
        } else {
            dict set windows $corner [flow::comp_window $timing]
        }
        if {$corner eq "slow"} {
            set slow $timing
        }
    }
    set worst [flow::worst $timings]
    set window [flow::comp_window $slow]

    # By hand the committed loads of the benches are renewed. Under signoff
    # they stay in the run folder, since benches read the committed files
    # while this runs. Written whole, then moved, so no bench reads half a file.
    set command "tclsh scripts/flow.tcl"
    set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set files [dict create \
        routed_loads.spice [flow::spice_loads [dict get $slow loads] $command] \
        routed_comp.spice [flow::spice_comp [dict get $slow comp_pins] [dict get $slow loads comp] \
            $kit_cells $command] \
        comp_capture.spice [flow::spice_capture $windows $command]]
    dict for {name text} $files {
        if {[info exists env(SIGNOFF_DIR)]} {
            set path [file join $work $name]
        } else {
            set path [file join $root benches $name]
        }
        set fh [open $path.new w]
        puts -nonewline $fh $text
        close $fh
        file rename -force $path.new $path
    }

    puts "flow: routed in $wall s of wall time, work in $work"
    puts "flow: comp reaches [llength [dict get $slow comp_pins]] cell inputs,\
        [format %.2f [expr {[dict get $slow loads comp] * 1e15}]] fF of wire"
    puts "violations = $violations"
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
    puts [format "comp_delay_limit_ns = %.4f" [dict get $window limit]]
    puts [format "t_comp_ns = %.4f" [dict get $window t_comp]]
    dict for {corner adc_window} $windows {
        puts [format "t_comp_%s_ns = %.4f" $corner [dict get $adc_window t_comp]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run [file normalize [file join [file dirname [info script]] ..]]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
