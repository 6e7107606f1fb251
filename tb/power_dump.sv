`timescale 1ps/1fs

// Controller activity for its power figure, from the first rising edge after
// trim_done to the end of the model run
module power_dump;

  string path;

  initial begin
    if (!$value$plusargs("power_vcd=%s", path)) $fatal(1, "missing plusarg +power_vcd=");
    @(posedge sar_model_tb.trim_done);
    @(posedge sar_model_tb.clk);
    $dumpfile(path);
    $dumpvars(0, sar_model_tb.adc.controller);
  end

endmodule
