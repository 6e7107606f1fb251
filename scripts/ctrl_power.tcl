#!/usr/bin/env tclsh
# Controller power as its cells draw: the kit's Liberty, with the activity of
# a gate-level Icarus run of the synthesised controller inside the model.

namespace eval ctrlpower {
    namespace export liberty nominal_arguments sta_script read_instances core_power read_figure
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period_ns 7.8125
    variable conversions 200

    # The cells' Liberty of each corner that a power row is held at
    variable libraries {tt sky130_fd_sc_hd__tt_025C_1v80.lib}

    # The clock comes through one clkbuf_8 on dvdd (the gate-level bench),
    # whose output edge at the controller's load is about 80 ps.
    variable clock_slew_ns 0.08
}

proc ctrlpower::liberty {corner} {
    variable libraries
    if {![dict exists $libraries $corner]} {
        error "no cell library is set for corner '$corner'"
    }
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $libraries $corner]]
    if {![file readable $path]} {
        error "no Liberty at $path"
    }
    return $path
}

# Nominal blocks around the controller. The controller's power hardly moves
# with the codes, so the model runs noiseless with ideal references and a
# near-Nyquist sine of the model bench's amplitude, trimmed at power-up.
proc ctrlpower::nominal_arguments {vcd codes_file} {
    variable conversions
    return [list +noiseless=1 +cu_sigma=0 +ktc_uv=0 +noise_uv=0 +ktc_seed=1 +dac_seed=1 +comp_seed=1 \
        +vcm_in=0.6 +amp_v=[expr {0.891 * 0.6}] +freq_hz=3.98e6 +phase_rad=0.3 \
        +delay0_ps=0 +delay1_ps=150 +delay2_ps=300 +tau0_ps=20 +tau1_ps=20 +tau2_ps=20 \
        +units_p=128,64,32,16,8,4,2,1,1 +units_n=128,64,32,16,8,4,2,1,1 +cu_ff=2.2 +cp_ff=40 \
        +vrefp=0.9 +cd_p_pf=477 +gm_p_ms=7.8 +vcm=0.6 +cd_m_pf=51 +gm_m_ms=1.0 \
        +vrefn=0.3 +cd_n_pf=477 +gm_n_ms=4.6 \
        +offset_uv=3000 +trim_step_uv=470 +trimh_uv=235 \
        +conversions=$conversions +codes_file=$codes_file +power_vcd=$vcd]
}

# Gate-level run; the VCD covers the controller from the first rising edge
# after trim_done to the last code
proc ctrlpower::activity {dir netlist} {
    variable root
    variable conversions
    global env
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [concat [lsort [glob -directory [file join $root model] *.sv]] \
        [list [file join $root tb power_dump.sv] $netlist \
              [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]]
    foreach source $sources {
        if {![file readable $source]} {
            error "no source at $source"
        }
    }
    set image [file join $dir ctrl_gates.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sar_model_tb -s power_dump \
                    -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set vcd [file join $dir ctrl.vcd]
    set arguments [nominal_arguments $vcd [file join $dir ctrl_codes.txt]]
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "the gate-level run failed: $output"
    }
    set written [read_figure $output conversions_written]
    if {$written != $conversions} {
        error "the gate-level run wrote $written conversions, not $conversions"
    }
    if {![file exists $vcd] || [file size $vcd] == 0} {
        error "the gate-level run wrote no VCD"
    }
    return $vcd
}

# OpenSTA: every net gets the gate-level bench's wire estimate (1 fF and 1 fF
# a pin), and the drivers of the output ports are left out, because the bench
# runs them on transistors into their real loads
proc ctrlpower::sta_script {liberty netlist vcd} {
    variable period_ns
    variable clock_slew_ns
    return [string map [list @LIB@ $liberty @NETLIST@ $netlist @VCD@ $vcd \
                            @PERIOD@ $period_ns @SLEW@ $clock_slew_ns] {
read_liberty @LIB@
read_verilog @NETLIST@
link_design sar_ctrl
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_input_transition @SLEW@ [all_inputs]

foreach net [get_nets *] {
    set pins [llength [get_pins -quiet -of_objects $net]]
    set_load [expr {0.001 * (1 + $pins)}] $net
}

set drivers {}
foreach port [all_outputs] {
    set net [get_nets -quiet [get_full_name $port]]
    if {$net eq ""} {error "output port [get_full_name $port] has no net"}
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
        lappend drivers [get_full_name [get_cells -of_objects $pin]]
    }
}
set core {}
foreach cell [get_cells *] {
    if {[get_full_name $cell] ni $drivers} {lappend core $cell}
}
puts "output drivers: [llength [lsort -unique $drivers]]"
puts "core cells: [llength $core]"

read_vcd -scope sar_model_tb/adc/controller @VCD@
report_power -instances $core -digits 9
}]
}

# Per-instance lines of report_power: internal, switching, leakage and total
# watts, then the name. Returns a dict of totals.
proc ctrlpower::read_instances {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set header 0
    set instances [dict create]
    foreach line [split $text \n] {
        if {[regexp {Internal\s+Switching\s+Leakage\s+Total} $line]} {
            set header 1
            continue
        }
        if {!$header} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {Power*} [lindex $fields 0]] \
                || [regexp {^-+$} [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 5} {
            error "unread line of the power report: '$line'"
        }
        foreach field [lrange $fields 0 3] {
            if {![regexp "^$number\$" $field]} {
                error "not a number: '$field' in line '$line'"
            }
        }
        lassign $fields internal switching leakage total name
        set sum [expr {$internal + $switching + $leakage}]
        if {abs($sum - $total) > 1e-3 * abs($total) + 1e-12} {
            error "parts do not add up to the total in line '$line'"
        }
        if {[dict exists $instances $name]} {
            error "instance $name is listed twice"
        }
        dict set instances $name $total
    }
    if {!$header} {
        error "the power report has no instance table"
    }
    if {[dict size $instances] == 0} {
        error "the power report lists no instance"
    }
    return $instances
}

# Sum of the instances' power, in mW
proc ctrlpower::core_power {instances expected} {
    if {[dict size $instances] != $expected} {
        error "the power report lists [dict size $instances] instances, not $expected"
    }
    set watts 0.0
    dict for {name total} $instances {
        set watts [expr {$watts + $total}]
    }
    return [expr {$watts * 1e3}]
}

# "NAME = NUMBER" in a log, exactly once
proc ctrlpower::read_figure {text name} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*($number)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no $name in the log"
    }
    if {[llength $values] > 2} {
        error "$name is printed more than once"
    }
    return [lindex $values 1]
}

proc ctrlpower::run {dir corner netlist} {
    set work [file join $dir ctrl_power]
    file mkdir $work
    set vcd [activity $work $netlist]
    set script [file join $work power.tcl]
    set fh [open $script w]
    puts $fh [sta_script [liberty $corner] $netlist $vcd]
    close $fh
    if {[catch {exec sta -no_init -exit $script 2>@1} report]} {
        error "OpenSTA failed: $report"
    }
    set fh [open [file join $work power.log] w]
    puts $fh $report
    close $fh
    if {![regexp -line {^core cells: ([0-9]+)$} $report -> expected]} {
        error "OpenSTA printed no count of core cells"
    }
    return [core_power [read_instances $report] $expected]
}
