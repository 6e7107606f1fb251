// SAR controller for guelder-sar.
//
// After reset it shorts both top plates to vcm for eight clocks, then runs a
// 7-bit binary search on the comparator's trim code from code 64, taking the
// majority of five decisions for each bit with the half-step trimh applied.
// It then converts continuously, 16 clocks a conversion: six clocks of
// tracking, ten decisions with Vcm-based switching, and the code on the next
// rising edge. The comparator fires on the rising edge, so everything that
// captures it or drives the analog side sits on the falling edge. Only the
// DAC registers and one decision register take comp, and the search and the
// code read that register a clock later. Registers that hold still for most
// of a conversion run on gated clocks, because the clock pins of the flops
// draw most of the controller's power.

`ifndef SYNTHESIS

// Simulation models of the clock gates and the clock inverter. Synthesis
// takes the kit's cells instead (flow/clock_cells.v), with the strong gate
// for the DAC registers and for the clocks of more than ten flops. The gate
// latches its enable while clk is low, so the gated clock only ever passes
// whole high phases.
module sar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule

module sar_clock_gate_strong (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  sar_clock_gate gate (.clk, .enable, .gated);

endmodule

module sar_clock_invert (
  input  logic clk,
  output logic clk_n
);

  assign clk_n = ~clk;

endmodule

`endif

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

  // Falling-edge clocks. Every falling-edge register takes the rising edge
  // of a gate on the inverted clock, the busy ones through a gate that is
  // always on, so that before any clock tree is built they all see the same
  // two cells of delay and hold their hold times.
  logic clk_n, clk_busy, clk_search, clk_trim;

  sar_clock_invert invert (.clk(clk), .clk_n(clk_n));

  sar_clock_gate_strong gate_busy (.clk(clk_n), .enable(1'b1), .gated(clk_busy));

  // Reset synchroniser. It runs on the search clock, which is on from reset
  // until conversion starts, long after the release.
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk_search or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // sequencer, free of comp
  state_t     state, state_next;
  logic [3:0] phase, phase_next;
  logic [2:0] bit_index, bit_index_next;
  logic [2:0] votes_taken, votes_taken_next;

  // transitions at this edge
  logic       enter_search, enter_convert, override_entry;
  logic       last_vote;

  always_comb begin
    state_next       = state;
    phase_next       = phase;
    bit_index_next   = bit_index;
    votes_taken_next = votes_taken;
    enter_search     = 1'b0;
    enter_convert    = 1'b0;
    override_entry   = 1'b0;

    case (state)
      TOP_RESET: begin
        phase_next = phase + 4'd1;
        if (phase == 4'(TopResetClocks - 1)) begin
          phase_next = '0;
          if (trim_ovr) begin
            override_entry = 1'b1;
            state_next     = CONVERT;
          end else begin
            enter_search     = 1'b1;
            bit_index_next   = 3'd6;
            votes_taken_next = '0;
            state_next       = SEARCH;
          end
        end
      end

      // six clocks a bit: the first edge reads the decision taken at the
      // previous trim code, the next five read this bit's votes
      SEARCH: begin
        votes_taken_next = votes_taken + 3'd1;
        if (last_vote) begin
          votes_taken_next = '0;
          if (bit_index == 3'd0) begin
            enter_convert = 1'b1;
            phase_next    = '0;
            state_next    = CONVERT;
          end else begin
            bit_index_next = bit_index - 3'd1;
          end
        end
      end

      CONVERT: phase_next = phase + 4'd1;

      default: state_next = TOP_RESET;
    endcase
  end

  // decide[k] marks the edge whose decision moves capacitor k (C7 after
  // decision 1, the P-side dummy after decision 9), last the edge of
  // decision 10, hold_sample the sampling edge. They are decoded from the
  // phase, which settles a whole clock before comp arrives, and kept as
  // nets through synthesis, so comp only chooses between two next values
  // that are ready. keep[i] and trial[i] mark the edge that reads the fifth
  // vote on trim bit i and on the bit above it. They are decoded from the vote counts alone, which keeps the
  // late trim_ovr out of them. No decision falls on the edge that enters a
  // state, so nothing is lost.
  (* keep *) logic [8:0] decide;
  (* keep *) logic       last;
  logic       hold_sample;
  logic       last_vote_next;
  logic [6:0] keep, keep_next;
  logic [6:0] trial, trial_next;

  always_comb begin
    decide = '0;
    if (state == CONVERT) begin
      for (int k = 0; k < 8; k++)
        decide[k] = (phase == 4'(13 - k));
      decide[8] = (phase == 4'd14);
    end
    last        = (state == CONVERT) && (phase == 4'd15);
    hold_sample = (state == CONVERT) && (phase == 4'd5);
    last_vote_next = (state == SEARCH) && (votes_taken == 3'(Votes - 1));
    for (int i = 0; i < 7; i++) begin
      keep_next[i]  = last_vote_next && (bit_index == 3'(i));
      trial_next[i] = last_vote_next && (bit_index == 3'(i + 1));
    end
  end

  // The search registers and the power-up lines hold still through
  // conversion, and the trim too unless trim_in drives it.
  sar_clock_gate_strong gate_search (.clk(clk_n), .enable(state != CONVERT), .gated(clk_search));
  sar_clock_gate_strong gate_trim (.clk(clk_n), .enable(state != CONVERT || trim_ovr), .gated(clk_trim));

  always_ff @(posedge clk_busy or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= TOP_RESET;
      phase <= '0;
    end else begin
      state <= state_next;
      phase <= phase_next;
    end
  end

  always_ff @(posedge clk_search or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      bit_index   <= '0;
      votes_taken <= '0;
      last_vote   <= 1'b0;
      keep        <= '0;
      trial       <= '0;
    end else begin
      bit_index   <= bit_index_next;
      votes_taken <= votes_taken_next;
      last_vote   <= last_vote_next;
      keep        <= keep_next;
      trial       <= trial_next;
    end
  end

  // Every comparator decision, for the search and the code. It is the
  // only register besides the DAC's on comp, so the comp net stays small.
  logic decision;

  always_ff @(posedge clk_busy or negedge rst_sync_n)
    if (!rst_sync_n) decision <= 1'b0;
    else             decision <= comp;

  // Votes so far, as the flags at_least[n] (n high votes or more). The
  // fifth vote keeps the bit with at_least[2] if it is high, otherwise
  // with at_least[3].
  logic [3:1] at_least, at_least_if_high, at_least_if_low;

  always_comb begin
    at_least_if_low  = at_least;
    at_least_if_high = at_least;
    if (state == SEARCH && votes_taken != '0) at_least_if_high = {at_least[2:1], 1'b1};
    if (enter_search || last_vote) begin
      at_least_if_low  = '0;
      at_least_if_high = '0;
    end
  end

  always_ff @(posedge clk_search or negedge rst_sync_n)
    if (!rst_sync_n) at_least <= '0;
    else             at_least <= decision ? at_least_if_high : at_least_if_low;

  // status and analog controls
  logic ready;

  always_ff @(posedge clk_busy or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ready   <= 1'b0;
      sample  <= 1'b0;
      comp_en <= 1'b0;
    end else begin
      ready <= last;
      if (enter_search) comp_en <= 1'b1;
      if (enter_convert) comp_en <= 1'b0;
      // sampling edge; the first decision needs no DAC move
      if (hold_sample) begin
        sample  <= 1'b0;
        comp_en <= 1'b1;
      end
      if (override_entry || enter_convert || last) sample <= 1'b1;
      if (last) comp_en <= 1'b0;
    end
  end

  // power-up lines
  always_ff @(posedge clk_trim or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      top_short <= 1'b1;
      trimh     <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      if (override_entry || enter_search) top_short <= 1'b0;
      if (enter_search) trimh <= 1'b1;
      if (enter_convert) trimh <= 1'b0;
      if (override_entry || enter_convert) trim_done <= 1'b1;
    end
  end

  // trim code
  logic [6:0] trim_set, trim_if_high, trim_if_low;

  always_comb begin
    for (int i = 0; i < 7; i++) begin
      trim_set[i] = trim[i];
      if (trial[i])
        trim_set[i] = 1'b1;
      else if (enter_search)
        trim_set[i] = (i == 6);
      else if (override_entry || (state == CONVERT && trim_ovr))
        trim_set[i] = trim_in[i];

      // keep the trial bit while the comparator still reads positive
      trim_if_high[i] = keep[i] ? at_least[2] : trim_set[i];
      trim_if_low[i]  = keep[i] ? at_least[3] : trim_set[i];
    end
  end

  always_ff @(posedge clk_trim or negedge rst_sync_n)
    if (!rst_sync_n) trim <= 7'd64;
    else             trim <= decision ? trim_if_high : trim_if_low;

  // DAC registers, cleared by the edge of decision 10. The N side finds that
  // edge from its own register, one clock after the dummy's decision, so
  // synthesis cannot merge its registers back into the P side's.
  logic [7:0] dacn_hi_copy, dacn_lo_copy;
  logic       clear_n;

  always_ff @(posedge clk_busy or negedge rst_sync_n)
    if (!rst_sync_n) clear_n <= 1'b0;
    else             clear_n <= decide[8];

  // The registers of each pair of capacitors load on three edges a
  // conversion: the two decisions and the clear (last and clear_n fall on
  // the same edge).
  logic [8:0] clk_dac;

  for (genvar k = 0; k < 8; k += 2) begin : gate_dac
    sar_clock_gate_strong gate (.clk(clk_n), .enable(decide[k] || decide[k + 1] || last || clear_n),
                                .gated(clk_dac[k]));
    assign clk_dac[k + 1] = clk_dac[k];
  end

  sar_clock_gate gate_dummy (.clk(clk_n), .enable(decide[8] || last), .gated(clk_dac[8]));

  for (genvar k = 0; k < 9; k++) begin : dac_p
    always_ff @(posedge clk_dac[k] or negedge rst_sync_n)
      if (!rst_sync_n) begin
        dacp_hi[k] <= 1'b0;
        dacp_lo[k] <= 1'b0;
      end else if (decide[k]) begin
        dacp_hi[k] <= comp;
        dacp_lo[k] <= !comp;
      end else if (last) begin
        dacp_hi[k] <= 1'b0;
        dacp_lo[k] <= 1'b0;
      end
  end

  // The N side moves opposite to the P side. It has registers of its own,
  // because one flop cannot drive two 160 fF lines in time.
  for (genvar k = 0; k < 8; k++) begin : dac_n
    always_ff @(posedge clk_dac[k] or negedge rst_sync_n)
      if (!rst_sync_n) begin
        dacn_hi_copy[k] <= 1'b0;
        dacn_lo_copy[k] <= 1'b0;
      end else if (decide[k]) begin
        dacn_hi_copy[k] <= !comp;
        dacn_lo_copy[k] <= comp;
      end else if (clear_n) begin
        dacn_hi_copy[k] <= 1'b0;
        dacn_lo_copy[k] <= 1'b0;
      end
  end

  assign dacn_hi = dacn_hi_copy;
  assign dacn_lo = dacn_lo_copy;

  // Code bits, MSB first. The ten decisions come on ten edges in a row, so
  // the earlier nine are shifted in a clock late and the tenth is still in
  // decision when the code is loaded. result[0] is the P-side dummy's.
  logic [8:0] result;
  logic       clk_result;

  sar_clock_gate gate_result (.clk(clk_n), .enable(|decide[6:0] || decide[8] || last),
                              .gated(clk_result));

  always_ff @(posedge clk_result or negedge rst_sync_n)
    if (!rst_sync_n) result <= '0;
    else             result <= {result[7:0], decision};

  // output register, on the rising edge after the last decision
  logic clk_out;

  sar_clock_gate gate_out (.clk(clk), .enable(ready), .gated(clk_out));

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) dvalid <= 1'b0;
    else             dvalid <= ready;

  always_ff @(posedge clk_out or negedge rst_sync_n)
    if (!rst_sync_n) dout <= '0;
    else             dout <= {result, decision};

  assign trim_out = trim;

endmodule
