// The controller's clock gates and clock inverter as the kit's cells, for
// both syntheses (scripts/synth.tcl and the flow)
module sar_clock_gate (input clk, input enable, output gated);
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
endmodule

module sar_clock_gate_strong (input clk, input enable, output gated);
  sky130_fd_sc_hd__dlclkp_4 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
endmodule

module sar_clock_invert (input clk, output clk_n);
  sky130_fd_sc_hd__clkinv_4 driver (.A(clk), .Y(clk_n));
endmodule
