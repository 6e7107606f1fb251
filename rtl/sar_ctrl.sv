// SAR controller for guelder-sar.
//
// After reset it shorts both top plates to vcm for eight clocks, then runs a
// 7-bit binary search on the comparator's trim code from code 64, taking the
// majority of five decisions for each bit with the half-step trimh applied.
// It then converts continuously, 16 clocks a conversion: six clocks of
// tracking, ten decisions with Vcm-based switching, and the code on the next
// rising edge. The comparator fires on the rising edge, so everything that
// captures it or drives the analog side sits on the falling edge.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       trim_ovr,
  input  logic [6:0] trim_in,
  output logic       sample,
  output logic       top_short,
  output logic       comp_en,
  output logic [6:0] trim,
  output logic       trimh,
  output logic [8:0] dacp_hi,
  output logic [8:0] dacp_lo,
  output logic [7:0] dacn_hi,
  output logic [7:0] dacn_lo,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic [6:0] trim_out,
  output logic       trim_done
);

  localparam int TopResetClocks = 8;
  localparam int Votes = 5;

  typedef enum logic [1:0] {
    TOP_RESET,
    SEARCH,
    CONVERT
  } state_t;

  // reset synchroniser
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // falling-edge sequencer
  state_t     state;
  logic [3:0] phase;
  logic [2:0] bit_index;
  logic [2:0] votes_taken;
  logic [2:0] votes_high;
  logic [9:0] result;
  logic       ready;

  logic [2:0] votes_high_next;
  logic [3:0] cap_index;

  assign votes_high_next = votes_high + {2'b00, comp};

  // capacitor moved by the decision captured in this phase: C7 after decision 1
  assign cap_index = 4'd13 - phase;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state       <= TOP_RESET;
      phase       <= '0;
      bit_index   <= '0;
      votes_taken <= '0;
      votes_high  <= '0;
      result      <= '0;
      ready       <= 1'b0;
      sample      <= 1'b0;
      top_short   <= 1'b1;
      comp_en     <= 1'b0;
      trim        <= 7'd64;
      trimh       <= 1'b0;
      trim_done   <= 1'b0;
      dacp_hi     <= '0;
      dacp_lo     <= '0;
    end else begin
      ready <= 1'b0;

      case (state)
        TOP_RESET: begin
          phase <= phase + 4'd1;
          if (phase == 4'(TopResetClocks - 1)) begin
            phase     <= '0;
            top_short <= 1'b0;
            if (trim_ovr) begin
              // skip the search and start tracking at once
              trim      <= trim_in;
              trim_done <= 1'b1;
              sample    <= 1'b1;
              state     <= CONVERT;
            end else begin
              trim        <= 7'd64;
              trimh       <= 1'b1;
              bit_index   <= 3'd6;
              votes_taken <= '0;
              votes_high  <= '0;
              comp_en     <= 1'b1;
              state       <= SEARCH;
            end
          end
        end

        SEARCH: begin
          votes_taken <= votes_taken + 3'd1;
          votes_high  <= votes_high_next;
          if (votes_taken == 3'(Votes - 1)) begin
            votes_taken <= '0;
            votes_high  <= '0;
            // keep the trial bit while the comparator still reads positive
            trim[bit_index] <= (votes_high_next >= 3'd3);
            if (bit_index == 3'd0) begin
              trimh     <= 1'b0;
              comp_en   <= 1'b0;
              trim_done <= 1'b1;
              sample    <= 1'b1;
              phase     <= '0;
              state     <= CONVERT;
            end else begin
              bit_index              <= bit_index - 3'd1;
              trim[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        CONVERT: begin
          phase <= phase + 4'd1;
          if (trim_ovr) trim <= trim_in;

          if (phase == 4'd5) begin
            // sampling edge; the first decision needs no DAC move
            sample  <= 1'b0;
            comp_en <= 1'b1;
          end

          if (phase >= 4'd6 && phase <= 4'd13) begin
            result[4'd15 - phase] <= comp;
            dacp_hi[cap_index] <= comp;
            dacp_lo[cap_index] <= !comp;
          end

          if (phase == 4'd14) begin
            // one LSB from the P-side dummy alone
            result[1]  <= comp;
            dacp_hi[8] <= comp;
            dacp_lo[8] <= !comp;
          end

          if (phase == 4'd15) begin
            result[0] <= comp;
            ready     <= 1'b1;
            sample    <= 1'b1;
            comp_en   <= 1'b0;
            dacp_hi   <= '0;
            dacp_lo   <= '0;
          end
        end

        default: state <= TOP_RESET;
      endcase
    end
  end

  // output register, on the rising edge after the last decision
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= ready;
      if (ready) dout <= result;
    end
  end

  // the N side moves opposite to the P side, so it shares its registers
  assign dacn_hi  = dacp_lo[7:0];
  assign dacn_lo  = dacp_hi[7:0];
  assign trim_out = trim;

endmodule
