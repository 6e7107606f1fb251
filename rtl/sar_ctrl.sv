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
// code read that register a clock later.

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

  // The decision reaches the falling edge with under 2 ns to spare, so the
  // DAC registers that take it are picked a clock ahead, and comp only
  // chooses between two next values that are ready before it arrives.
  // decide[k] marks the edge whose decision moves capacitor k (C7 after
  // decision 1, the P-side dummy after decision 9), last the edge of
  // decision 10. keep[i] and trial[i] mark the edge that reads the fifth
  // vote on trim bit i and on the bit above it. They are decoded from the
  // phase and vote counts alone, which keeps the late trim_ovr out of them.
  // No decision falls on the edge that enters a state, so nothing is lost.
  logic [8:0] decide, decide_next;
  logic       last, last_next;
  logic       hold_sample, hold_sample_next;
  logic       last_vote_next;
  logic [6:0] keep, keep_next;
  logic [6:0] trial, trial_next;

  always_comb begin
    decide_next = '0;
    if (state == CONVERT) begin
      for (int k = 0; k < 8; k++)
        decide_next[k] = (phase == 4'(12 - k));
      decide_next[8] = (phase == 4'd13);
    end
    last_next        = (state == CONVERT) && (phase == 4'd14);
    hold_sample_next = (state == CONVERT) && (phase == 4'd4);
    last_vote_next   = (state == SEARCH) && (votes_taken == 3'(Votes - 1));
    for (int i = 0; i < 7; i++) begin
      keep_next[i]  = last_vote_next && (bit_index == 3'(i));
      trial_next[i] = last_vote_next && (bit_index == 3'(i + 1));
    end
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state       <= TOP_RESET;
      phase       <= '0;
      bit_index   <= '0;
      votes_taken <= '0;
      last_vote   <= 1'b0;
      decide      <= '0;
      last        <= 1'b0;
      hold_sample <= 1'b0;
      keep        <= '0;
      trial       <= '0;
    end else begin
      state       <= state_next;
      phase       <= phase_next;
      bit_index   <= bit_index_next;
      votes_taken <= votes_taken_next;
      last_vote   <= last_vote_next;
      decide      <= decide_next;
      last        <= last_next;
      hold_sample <= hold_sample_next;
      keep        <= keep_next;
      trial       <= trial_next;
    end
  end

  // Every comparator decision, for the search and the code. It is the
  // only register besides the DAC's on comp, so the comp net stays small.
  logic decision;

  always_ff @(negedge clk or negedge rst_sync_n)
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

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) at_least <= '0;
    else             at_least <= decision ? at_least_if_high : at_least_if_low;

  // status and analog controls
  logic ready;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ready     <= 1'b0;
      sample    <= 1'b0;
      top_short <= 1'b1;
      comp_en   <= 1'b0;
      trimh     <= 1'b0;
      trim_done <= 1'b0;
    end else begin
      ready <= last;
      if (override_entry || enter_search) top_short <= 1'b0;
      if (enter_search) begin
        trimh   <= 1'b1;
        comp_en <= 1'b1;
      end
      if (override_entry || enter_convert) trim_done <= 1'b1;
      if (enter_convert) begin
        trimh   <= 1'b0;
        comp_en <= 1'b0;
      end
      // sampling edge; the first decision needs no DAC move
      if (hold_sample) begin
        sample  <= 1'b0;
        comp_en <= 1'b1;
      end
      if (override_entry || enter_convert || last) sample <= 1'b1;
      if (last) comp_en <= 1'b0;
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

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) trim <= 7'd64;
    else             trim <= decision ? trim_if_high : trim_if_low;

  // DAC registers, cleared by the edge of decision 10. The N side finds that
  // edge from its own register, one clock after the dummy's decision, so
  // synthesis cannot merge its registers back into the P side's.
  logic [7:0] dacn_hi_copy, dacn_lo_copy;
  logic       clear_n;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) clear_n <= 1'b0;
    else             clear_n <= decide[8];

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dacp_hi      <= '0;
      dacp_lo      <= '0;
      dacn_hi_copy <= '0;
      dacn_lo_copy <= '0;
    end else begin
      for (int k = 0; k < 9; k++) begin
        if (decide[k]) begin
          dacp_hi[k] <= comp;
          dacp_lo[k] <= !comp;
        end else if (last) begin
          dacp_hi[k] <= 1'b0;
          dacp_lo[k] <= 1'b0;
        end
      end
      // The N side moves opposite to the P side. It has registers of its
      // own, because one flop cannot drive two 160 fF lines in time.
      for (int k = 0; k < 8; k++) begin
        if (decide[k]) begin
          dacn_hi_copy[k] <= !comp;
          dacn_lo_copy[k] <= comp;
        end else if (clear_n) begin
          dacn_hi_copy[k] <= 1'b0;
          dacn_lo_copy[k] <= 1'b0;
        end
      end
    end
  end

  assign dacn_hi = dacn_hi_copy;
  assign dacn_lo = dacn_lo_copy;

  // Code bits, MSB first. The ten decisions come on ten edges in a row, so
  // the earlier nine are shifted in a clock late and the tenth is still in
  // decision when the code is loaded. result[0] is the P-side dummy's.
  logic [8:0] result;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) result <= '0;
    else             result <= {result[7:0], decision};

  // output register, on the rising edge after the last decision
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dout   <= '0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= ready;
      if (ready) dout <= {result, decision};
    end
  end

  assign trim_out = trim;

endmodule
