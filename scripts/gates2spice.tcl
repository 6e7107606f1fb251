#!/usr/bin/env tclsh
# Writes the synthesised controller as a SPICE subcircuit of the kit's cells,
# followed by run-time copies of the cells it uses with junction areas added,
# and an estimated wire load on every net.
# Usage: tclsh scripts/gates2spice.tcl NETLIST.json CELLS.spice OUT.spice
package require json
source [file join [file dirname [info script]] junctions.tcl]

lassign $argv json_file cells_file out_file
if {$out_file eq ""} {
    puts stderr "usage: gates2spice.tcl NETLIST.json CELLS.spice OUT.spice"
    exit 2
}

# subcircuit pin order and body of the kit's cells
set kit [junctions::cells $cells_file]

set fh [open $json_file]
set netlist [json::json2dict [read $fh]]
close $fh
set module [dict get $netlist modules sar_ctrl]

# net names: ports keep theirs, with bus bits as NAME_INDEX
set names [dict create]
set port_list {}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set i 0} {$i < $width} {incr i} {
        set name [expr {$width > 1 ? "${port}_$i" : $port}]
        set bit [lindex $bits $i]
        if {[dict exists $names $bit]} {
            error "ports [dict get $names $bit] and $name share one net"
        }
        dict set names $bit $name
    }
    # listed MSB first, as the decks expect
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend port_list [expr {$width > 1 ? "${port}_$i" : $port}]
    }
}

proc net_name {bit} {
    global names
    if {$bit in {0 1 x z}} {
        error "constant net '$bit' left in the netlist"
    }
    if {[dict exists $names $bit]} {return [dict get $names $bit]}
    return "n$bit"
}

# The cells that drive output ports (the line drivers) get a supply pin of
# their own, so that a bench can count them apart from the controller.
set output_bits [dict create]
dict for {port info} [dict get $module ports] {
    if {[dict get $info direction] eq "output"} {
        foreach bit [dict get $info bits] {dict set output_bits $bit 1}
    }
}
proc drives_output {connections} {
    global output_bits
    foreach pin {X Y Q Q_N} {
        if {[dict exists $connections $pin]
                && [dict exists $output_bits [lindex [dict get $connections $pin] 0]]} {
            return 1
        }
    }
    return 0
}
set out [open $out_file w]
puts $out "* sar_ctrl on sky130_fd_sc_hd cells, written by scripts/gates2spice.tcl from the Yosys netlist"
puts $out ".subckt sar_ctrl_gates dvdd dvdd_lines vss [join $port_list]"
set count 0
set used [dict create]
set pins_on [dict create]
dict for {instance info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $kit $type]} {
        error "cell $type has no subcircuit in $cells_file"
    }
    set connections [dict get $info connections]
    set power [expr {[drives_output $connections] ? "dvdd_lines" : "dvdd"}]
    set supplies [list VGND vss VNB vss VPWR $power VPB $power]
    set nets {}
    foreach pin [dict get $kit $type pins] {
        if {[dict exists $supplies $pin]} {
            lappend nets [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nets [net_name [lindex [dict get $connections $pin] 0]]
        } elseif {$pin in {X Y Q Q_N HI LO}} {
            # an unused output, such as the spare half of a tie cell
            lappend nets "open_${count}_$pin"
        } else {
            error "pin $pin of $instance ($type) is not connected"
        }
    }
    puts $out "X[incr count] [join $nets] $type"
    dict set used $type 1
    foreach net $nets {
        if {$net ni {vss dvdd dvdd_lines}} {dict incr pins_on $net}
    }
}

# estimated wire load: 2 fF a net and 1 fF for each further pin on it
puts $out "* estimated wire loads"
set wire 0
dict for {net pin_count} $pins_on {
    puts $out "Cwire[incr wire] $net vss [expr {1 + $pin_count}]f"
}
puts $out ".ends sar_ctrl_gates"

# the benches' clock buffer
dict set used sky130_fd_sc_hd__clkbuf_8 1

puts $out "\n* the kit's cells, with junction areas added"
foreach type [lsort [dict keys $used]] {
    puts $out [join [dict get $kit $type lines] \n]
}
close $out
puts "gates2spice: $count cells"
