// d_cosim wrapper for ngspice with Icarus
//
// The deck sees one input and one output vector, each MSB first. Icarus's
// bridge carries at most 32 bits a port, so the 64 output bits leave through
// two ports that the deck reads as one vector, upper word first.
`timescale 1ns / 1ps

module sar_ctrl_cosim (
  input  logic [10:0] din,
  output logic [31:0] dout_upper,
  output logic [31:0] dout_lower
);

  logic [63:0] dout;

  assign dout_upper = dout[63:32];
  assign dout_lower = dout[31:0];

  sar_ctrl ctrl (
    .clk      (din[10]),
    .rst_n    (din[9]),
    .comp     (din[8]),
    .trim_ovr (din[7]),
    .trim_in  (din[6:0]),
    .sample   (dout[63]),
    .top_short(dout[62]),
    .comp_en  (dout[61]),
    .trim     (dout[60:54]),
    .trimh    (dout[53]),
    .dacp_hi  (dout[52:44]),
    .dacp_lo  (dout[43:35]),
    .dacn_hi  (dout[34:27]),
    .dacn_lo  (dout[26:19]),
    .dout     (dout[18:9]),
    .dvalid   (dout[8]),
    .trim_out (dout[7:1]),
    .trim_done(dout[0])
  );

endmodule
