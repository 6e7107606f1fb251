package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ctrl_power.tcl]

set header {     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------}

test instances-sum "three instances add up to their total in mW" -body {
    set report "$header
 1.0e-06 0.5e-06 0.0 1.5e-06 _1_
 2.0e-06 1.0e-06 0.0 3.0e-06 _2_
 4.0e-06 0.0 1.0e-06 5.0e-06 _3_
"
    format %.4f [ctrlpower::core_power [ctrlpower::read_instances $report] 3]
} -result 0.0095

test instances-order "the same instances listed in the other order give the same sum" -body {
    set report "$header
 4.0e-06 0.0 1.0e-06 5.0e-06 _3_
 2.0e-06 1.0e-06 0.0 3.0e-06 _2_
 1.0e-06 0.5e-06 0.0 1.5e-06 _1_
"
    format %.4f [ctrlpower::core_power [ctrlpower::read_instances $report] 3]
} -result 0.0095

test instances-count "an instance missing from the report fails" -body {
    ctrlpower::core_power [ctrlpower::read_instances "$header\n 1.0e-06 0.5e-06 0.0 1.5e-06 _1_\n"] 2
} -returnCodes error -result {the power report lists 1 instances, not 2}

test instances-garbled "a line with a field missing fails" -body {
    ctrlpower::read_instances "$header\n 1.0e-06 0.5e-06 1.5e-06 _1_\n"
} -returnCodes error -match glob -result {unread line of the power report:*}

test instances-text "a word in place of a number fails" -body {
    ctrlpower::read_instances "$header\n 1.0e-06 nan 0.0 1.5e-06 _1_\n"
} -returnCodes error -match glob -result {not a number: 'nan'*}

test instances-parts "parts that do not add up to the total fail" -body {
    ctrlpower::read_instances "$header\n 1.0e-06 0.5e-06 0.0 3.0e-06 _1_\n"
} -returnCodes error -match glob -result {parts do not add up*}

test instances-header "a report without the instance table fails" -body {
    ctrlpower::read_instances "Error: no design\n"
} -returnCodes error -result {the power report has no instance table}

test instances-empty "a table with no instance fails" -body {
    ctrlpower::read_instances "$header\n"
} -returnCodes error -result {the power report lists no instance}

test figure-read "a figure printed once is read" -body {
    ctrlpower::read_figure "x\nanalog_mw = 2.563000e+00\nlines_mw = 5.7e-02\n" lines_mw
} -result 5.7e-02

test figure-missing "a missing figure fails" -body {
    ctrlpower::read_figure "analog_mw = 2.5\n" lines_mw
} -returnCodes error -result {no lines_mw in the log}

test figure-garbled "a figure that is not a number fails" -body {
    ctrlpower::read_figure "lines_mw = n/a\n" lines_mw
} -returnCodes error -result {no lines_mw in the log}

test figure-twice "a figure printed twice fails" -body {
    ctrlpower::read_figure "lines_mw = 1.0\nlines_mw = 2.0\n" lines_mw
} -returnCodes error -result {lines_mw is printed more than once}

test liberty-corner "a corner without a cell library fails" -body {
    ctrlpower::liberty ss
} -returnCodes error -result {no cell library is set for corner 'ss'}

# One dfrtn_1 clocked at 128 MHz with D held draws about 41 fJ a cycle, 5.3 uW,
# from the Liberty. The buf_4 on the output port is left out.
test sta-one-flop "one flop is counted and the output driver left out" -body {
    set dir [makeDirectory ctrl_power_flop]
    set netlist [makeFile {module sar_ctrl (input clk, input d, output q);
  wire n;
  sky130_fd_sc_hd__dfrtn_1 flop (.CLK_N(clk), .D(d), .RESET_B(d), .Q(n));
  sky130_fd_sc_hd__buf_4 drive (.A(n), .X(q));
endmodule
} flop.v $dir]
    set vcd [makeFile {$timescale 1ps $end
$scope module sar_model_tb $end
$scope module adc $end
$scope module controller $end
$var wire 1 ! clk $end
$var wire 1 " d $end
$var wire 1 # q $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
1"
0#
#3906
1!
#7812
0!
#11718
1!
#15625
0!
} flop.vcd $dir]
    set script [file join $dir power.tcl]
    set fh [open $script w]
    puts $fh [ctrlpower::sta_script [ctrlpower::liberty tt] $netlist $vcd]
    close $fh
    set report [exec sta -no_init -exit $script 2>@1]
    regexp -line {^core cells: ([0-9]+)$} $report -> count
    set instances [ctrlpower::read_instances $report]
    set mw [ctrlpower::core_power $instances $count]
    list [dict keys $instances] [expr {$mw > 0.004 && $mw < 0.0075}]
} -result {flop 1}

cleanupTests
