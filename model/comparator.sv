`timescale 1ps/1fs

// Dynamic preamplifier and StrongARM latch as a threshold with offset, trim
// and input noise.
// offset(code, trimh) = offset_64 - (code - 64) * step + trimh * half_step,
// so trimh acts as the code minus one half.
module comparator;

  real offset_64;
  real trim_step;
  real half_step;
  real noise_rms;
  int  seed;

  task configure(input real offset, input real step, input real trimh_step,
                 input real noise, input int noise_seed);
    offset_64 = offset;
    trim_step = step;
    half_step = trimh_step;
    noise_rms = noise;
    seed = noise_seed;
  endtask

  function real trimmed_offset(input int code, input bit trimh);
    return offset_64 - (code - 64) * trim_step + (trimh ? half_step : 0.0);
  endfunction

  // out = 1 when v_plus - v_minus + offset + noise > 0
  task decide(input real v_plus, input real v_minus, input int code, input bit trimh,
              output logic out);
    real noise;
    noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    out = (v_plus - v_minus + trimmed_offset(code, trimh) + noise > 0.0);
  endtask

endmodule
