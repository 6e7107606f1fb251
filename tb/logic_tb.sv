`timescale 1ps/1fs

// Self-checking bench for sar_ctrl inside the real-number model. The analog
// blocks are ideal (no noise, mismatch or delays, 1 uF decaps), so every code
// can be held to 512 + floor(vd / LSB), and every trim to the offsets that
// each test sets. It ends by printing failures and unknown_outputs.
module logic_tb;

  localparam real ClockPeriod = 7812.5;    // ps
  localparam real Lsb = 1.2 / 1024.0;      // V, differential
  localparam real Tie = 1.0e-3;            // LSB either side of a code edge
  localparam int  ReportLimit = 20;
  localparam int  TrimClocks = 53;         // release to trim_done, search included
  localparam int  OverrideClocks = 12;     // release to trim_done, trim_ovr high

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_ovr = 1'b0;
  logic [6:0] trim_in = 7'd64;
  logic       comp, sample, top_short, comp_en, trimh, dvalid, trim_done;
  logic [6:0] trim, trim_out;
  logic [8:0] dacp_hi, dacp_lo;
  logic [7:0] dacn_hi, dacn_lo;
  logic [9:0] dout;

  sar_model adc (.*);

  initial begin
    #(ClockPeriod / 4.0);
    forever #(ClockPeriod / 2.0) clk = !clk;
  end

  int failures = 0;
  int checks = 0;

  task check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= ReportLimit) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  // unknown controller outputs, each counted once
  bit        watching = 1'b0;
  bit [12:0] unknown_seen = '0;

  task look_for_unknowns;
    if ($isunknown(sample))    unknown_seen[0] = 1'b1;
    if ($isunknown(top_short)) unknown_seen[1] = 1'b1;
    if ($isunknown(comp_en))   unknown_seen[2] = 1'b1;
    if ($isunknown(trim))      unknown_seen[3] = 1'b1;
    if ($isunknown(trimh))     unknown_seen[4] = 1'b1;
    if ($isunknown(dacp_hi))   unknown_seen[5] = 1'b1;
    if ($isunknown(dacp_lo))   unknown_seen[6] = 1'b1;
    if ($isunknown(dacn_hi))   unknown_seen[7] = 1'b1;
    if ($isunknown(dacn_lo))   unknown_seen[8] = 1'b1;
    if ($isunknown(dout))      unknown_seen[9] = 1'b1;
    if ($isunknown(dvalid))    unknown_seen[10] = 1'b1;
    if ($isunknown(trim_out))  unknown_seen[11] = 1'b1;
    if ($isunknown(trim_done)) unknown_seen[12] = 1'b1;
  endtask

  always @(posedge clk or negedge clk)
    if (watching) look_for_unknowns();

  // reset values, 1 ps after rst_n falls
  always @(negedge rst_n) begin
    #1;
    if (watching) begin
      look_for_unknowns();
      check(sample === 1'b0 && top_short === 1'b1 && comp_en === 1'b0 && trim_done === 1'b0
            && dvalid === 1'b0 && dout === '0 && dacp_hi === '0 && dacp_lo === '0
            && dacn_hi === '0 && dacn_lo === '0 && trim === 7'd64 && trimh === 1'b0,
            "outputs at their reset values while rst_n is low");
    end
  end

  // input and sampling instants
  real input_offset = 0.0;
  real input_slope = 0.0;
  real t_held = 0.0;

  always @(negedge sample) t_held = $realtime * 1.0e-12;

  function real input_at(input real t);
    return input_offset + input_slope * t;
  endfunction

  task drive(input real offset, input real slope);
    input_offset = offset;
    input_slope = slope;
    adc.sampler.drive(0.6, offset, slope, 0.0, 0.0, 0.0);
  endtask

  function real abs_difference(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // code = 512 + floor(vdiff / LSB), clamped
  function int ideal_code(input real vdiff);
    real steps;
    steps = $floor(vdiff / Lsb);
    if (steps < -512.0) return 0;
    if (steps > 511.0) return 1023;
    return 512 + int'(steps);
  endfunction

  function bit code_fits(input int code, input real vdiff);
    return code == ideal_code(vdiff) || code == ideal_code(vdiff - Tie * Lsb)
           || code == ideal_code(vdiff + Tie * Lsb);
  endfunction

  // ideal blocks; references far stiffer than the DAC's kicks
  task configure(input real offset_uv, input real step_uv, input real trimh_uv, input real noise_uv);
    adc.sampler.configure(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1);
    for (int side = 0; side < 2; side++) begin
      for (int group = 0; group < 8; group++) adc.dac.set_units(side, group, 1 << group);
      adc.dac.set_units(side, 8, 1);
    end
    adc.dac.draw_units(2.65e-15, 0.0, 55.0e-15, 1);
    adc.references.configure(0, 0.9, 1.0e-6, 1.0e3);
    adc.references.configure(1, 0.6, 1.0e-6, 1.0e3);
    adc.references.configure(2, 0.3, 1.0e-6, 1.0e3);
    adc.comparator.configure(offset_uv * 1.0e-6, step_uv * 1.0e-6, trimh_uv * 1.0e-6, noise_uv * 1.0e-6, 5);
  endtask

  // reset for four clocks, released at a given fraction of the period past a rising edge
  real t_release;

  task restart(input bit override, input logic [6:0] code, input real release_phase);
    rst_n = 1'b0;
    trim_ovr = override;
    trim_in = code;
    repeat (4) @(posedge clk);
    #(release_phase * ClockPeriod);
    rst_n = 1'b1;
    t_release = $realtime;
  endtask

  // clocks from release to trim_done, -1 past the limit
  task wait_trim(input int limit, output int clocks);
    clocks = -1;
    for (int count = 1; count <= limit; count++) begin
      @(posedge clk);
      if (trim_done === 1'b1) begin
        clocks = count;
        break;
      end
    end
  endtask

  task wait_code(input int limit, output int clocks);
    clocks = -1;
    for (int count = 1; count <= limit; count++) begin
      @(posedge clk);
      if (dvalid === 1'b1) begin
        clocks = count;
        break;
      end
    end
  endtask

  // trim search, noiseless: the kept code must leave at most half a step
  task trim_case(input real offset_uv, input real step_uv, input real trimh_uv, input real release_phase);
    int  clocks, kept;
    real residual_uv;
    configure(offset_uv, step_uv, trimh_uv, 0.0);
    drive(0.0, 0.0);
    restart(1'b0, 7'd64, release_phase);
    wait_trim(64, clocks);
    check(clocks > 0 && clocks <= TrimClocks,
          $sformatf("trim_done %0d clocks after release, limit %0d", clocks, TrimClocks));
    if (clocks < 0) return;

    @(negedge clk);
    kept = trim_out;
    residual_uv = offset_uv - (kept - 64) * step_uv;
    check((residual_uv < 0.0 ? -residual_uv : residual_uv) <= 0.5 * step_uv + 0.02 * step_uv,
          $sformatf("offset %0.0f uV, step %0.0f uV: kept code %0d leaves %0.1f uV", offset_uv, step_uv,
                    kept, residual_uv));
    check(trimh === 1'b0 && trim === trim_out, "trimh low and trim_out equal to trim after the search");

    // the kept code stays applied through two conversions
    repeat (32) begin
      @(posedge clk);
      if (comp_en === 1'b1)
        check(trim === kept[6:0] && trimh === 1'b0 && trim_out === kept[6:0],
              $sformatf("kept code %0d applied while converting", kept));
    end
  endtask

  // trimh must stay high through every search decision
  always @(posedge clk)
    if (rst_n === 1'b1 && trim_ovr === 1'b0 && comp_en === 1'b1 && trim_done === 1'b0)
      check(trimh === 1'b1, "trimh high during the search");

  // trim_ovr: trim_in is applied at once, with no search
  task override_case(input logic [6:0] code, input logic [6:0] later_code);
    int clocks;
    configure(5000.0, 600.0, 300.0, 0.0);
    drive(0.1, 0.0);
    restart(1'b1, code, 0.37);
    for (int count = 0; count < OverrideClocks && trim_done !== 1'b1; count++) begin
      @(posedge clk);
      check(comp_en === 1'b0 && trimh === 1'b0, "no search decisions with trim_ovr high");
    end
    wait_trim(OverrideClocks, clocks);
    check(trim_done === 1'b1, $sformatf("trim_done within %0d clocks with trim_ovr high", OverrideClocks));
    @(negedge clk);
    check(trim === code && trim_out === code && trimh === 1'b0, $sformatf("trim_in %0d loaded", code));

    repeat (20) begin
      @(posedge clk);
      if (comp_en === 1'b1)
        check(trim === code && trimh === 1'b0
              && abs_difference(adc.comparator.trimmed_offset(trim, trimh), (5000.0 - (int'(code) - 64) * 600.0) * 1.0e-6) < 1.0e-9,
              $sformatf("comparator decides at trim_in %0d", code));
    end

    // a new trim_in in mid-conversion is applied on the next falling edge
    #(ClockPeriod / 8.0);
    trim_in = later_code;
    @(negedge clk);
    #1;
    check(trim === later_code && trim_out === later_code,
          $sformatf("trim_in %0d applied one falling edge later", later_code));
    repeat (20) begin
      @(posedge clk);
      if (comp_en === 1'b1)
        check(trim === later_code && trimh === 1'b0, $sformatf("comparator decides at trim_in %0d", later_code));
    end
    trim_ovr = 1'b0;
  endtask

  // slow ramp over the whole range and past both ends, two conversions an LSB
  task ramp_test;
    int  clocks, code, conversions;
    real v_start, v_end, slope, t_first, vdiff;
    bit  seen [0:1023];

    configure(0.0, 600.0, 300.0, 0.0);
    drive(0.0, 0.0);
    restart(1'b0, 7'd64, 0.5);
    wait_trim(64, clocks);
    check(clocks > 0 && trim_out === 7'd64, "trim keeps code 64 with no offset");

    // ramp from the first sampling edge, a quarter LSB off the code edges
    v_start = (-530.0 + 0.25) * Lsb;
    v_end = 530.0 * Lsb;
    slope = (Lsb / 2.0) / (16.0 * ClockPeriod * 1.0e-12);
    t_first = ($realtime + 5.5 * ClockPeriod) * 1.0e-12;
    drive(v_start - slope * t_first, slope);
    conversions = int'((v_end - v_start) / (Lsb / 2.0));

    for (int code_index = 0; code_index < 1024; code_index++) seen[code_index] = 1'b0;
    for (int index = 0; index < conversions; index++) begin
      wait_code(17, clocks);
      if (clocks < 0) begin
        check(1'b0, "dvalid every 16 clocks on the ramp");
        return;
      end
      vdiff = input_at(t_held);
      code = dout;
      seen[code] = 1'b1;
      check(!$isunknown(dout) && code_fits(code, vdiff),
            $sformatf("ramp: %0.6f V gave code %0d, ideal %0d", vdiff, code, ideal_code(vdiff)));
    end
    for (int code_index = 0; code_index < 1024; code_index++)
      check(seen[code_index], $sformatf("ramp: code %0d missing", code_index));
    $display("logic: ramp of %0d conversions from %0.4f V to %0.4f V", conversions, v_start, v_end);
  endtask

  // over-range inputs saturate and never wrap
  task over_range_test;
    real levels [0:5];
    int  clocks;
    levels[0] = 0.601;
    levels[1] = 0.65;
    levels[2] = 1.0;
    levels[3] = -0.6;
    levels[4] = -0.65;
    levels[5] = -1.0;

    configure(0.0, 600.0, 300.0, 0.0);
    drive(0.0, 0.0);
    restart(1'b1, 7'd64, 0.5);
    wait_trim(OverrideClocks, clocks);
    for (int level = 0; level < 6; level++) begin
      // set right after a code, so the next conversion samples the new level
      wait_code(17, clocks);
      drive(levels[level], 0.0);
      repeat (3) begin
        wait_code(17, clocks);
        check(dout === (levels[level] > 0.0 ? 10'd1023 : 10'd0),
              $sformatf("over-range %0.3f V gave code %0d", levels[level], dout));
      end
    end
  endtask

  // reset in mid-conversion; the first code after recovery must be right
  task reset_test(input bit override, input int decision, input real release_phase);
    int  clocks, limit;
    real vdiff;
    vdiff = 0.2345;

    configure(0.0, 600.0, 300.0, 0.0);
    drive(vdiff, 0.0);
    restart(override, 7'd64, 0.5);
    wait_trim(64, clocks);
    repeat (3) wait_code(17, clocks);

    // wait_code returns on the rising edge after the one that set dvalid, so
    // decision n is taken 4 + n rising edges later
    repeat (4 + decision) @(posedge clk);
    #(0.3 * ClockPeriod);
    check(sample === 1'b0 && comp_en === 1'b1, $sformatf("reset at decision %0d lands in a conversion", decision));
    rst_n = 1'b0;
    #(2.6 * ClockPeriod);
    #(release_phase * ClockPeriod);
    rst_n = 1'b1;
    t_release = $realtime;

    limit = override ? OverrideClocks : TrimClocks;
    wait_trim(limit, clocks);
    check(clocks > 0, $sformatf("trim_done within %0d clocks of a reset at decision %0d", limit, decision));
    if (clocks < 0) return;
    wait_code(17, clocks);
    check(clocks > 0, "first code within one conversion of trim_done after a reset");
    check(dout === ideal_code(vdiff),
          $sformatf("first code after a reset at decision %0d is %0d, ideal %0d", decision, dout,
                    ideal_code(vdiff)));
  endtask

  // simulated-time limit, far beyond the tests' length
  initial begin
    #(20.0e9);
    $display("logic: simulated-time limit reached");
    $fatal(1, "logic bench did not finish");
  end

  initial begin
    configure(0.0, 600.0, 300.0, 0.0);
    drive(0.0, 0.0);

    // rst_n unknown at power-up, then low
    #100 rst_n = 1'b0;
    #1000 watching = 1'b1;

    // trim search: both signs, both ends of the range, three step sizes
    trim_case(5000.0, 600.0, 300.0, 0.5);
    trim_case(-5000.0, 600.0, 300.0, 0.21);
    trim_case(290.0, 600.0, 300.0, 0.5);
    trim_case(-310.0, 600.0, 300.0, 0.5);
    trim_case(37700.0, 600.0, 300.0, 0.5);
    trim_case(36500.0, 600.0, 300.0, 0.5);
    trim_case(-37900.0, 600.0, 300.0, 0.5);
    trim_case(-38300.0, 600.0, 300.0, 0.5);
    trim_case(15100.0, 500.0, 250.0, 0.5);
    trim_case(-15100.0, 800.0, 400.0, 0.5);

    override_case(7'd23, 7'd101);
    override_case(7'd0, 7'd127);
    override_case(7'd127, 7'd0);

    ramp_test();
    over_range_test();

    reset_test(1'b1, 3, 0.5);
    reset_test(1'b1, 9, 0.13);
    reset_test(1'b0, 1, 0.5);
    reset_test(1'b0, 10, 0.77);

    $display("logic: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
