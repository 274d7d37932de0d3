// Residual of the lm_trim search on lm_model over an untrimmed offset sweep.

`timescale 1ns / 1ps

module lm_trim_residual_tb;

  localparam int    CLOCK_LIMIT   = 100000;  // simulated time bound, 2.5 ms
  localparam string RUN_NAME      = "sweep";
  localparam int    SETTLE_CLOCKS = 40;
  localparam int    WAKE_CLOCKS   = 160;
  localparam int    SEARCH_LIMIT  = 40;      // clocks a search may take before it is called stuck

  // SWEEP
  // From sweep_start_v up in sweep_increment_v, over two DAC steps unless
  // sweep_points says otherwise
  real sweep_start_v     = 0.0;
  real sweep_increment_v = 0.2e-3;
  int  sweep_points      = 0;

`define LM_TRIM_WITH_MODEL
`include "lm_trim_harness.svh"
`undef LM_TRIM_WITH_MODEL

  initial begin
    real offset;
    int length;

    void'($value$plusargs("sweep_start_v=%f", sweep_start_v));
    void'($value$plusargs("sweep_increment_v=%f", sweep_increment_v));
    void'($value$plusargs("sweep_points=%d", sweep_points));
    model.step_s = 1e-9;
    if (sweep_points <= 0) sweep_points = $rtoi(2.0 * model.dac_step_v / sweep_increment_v + 0.5) + 1;

    tick(4);
    #5 rst_n = 1'b1;
    tick(2);
    pd = 1'b0;
    tick(WAKE_CLOCKS);

    $display("dac_step_mv = %.4f", 1e3 * model.dac_step_v);
    $display("comp_offset_mv = %.4f", 1e3 * model.comp_offset_v);
    $display("vref_v = %.4f", model.vref_v);
    for (int point = 0; point < sweep_points; point++) begin
      offset = sweep_start_v + point * sweep_increment_v;
      model.offset_v = offset;
      tick(SETTLE_CLOCKS);
      start = 1'b1;
      tick();
      start = 1'b0;
      length = 0;
      while (done !== 1'b1 && length < SEARCH_LIMIT) begin
        tick();
        length++;
      end
      tick(8);
      $display("point %.4f %0d %.4f %0d", 1e3 * offset, code, 1e3 * (if_out - model.vref_v), length);
    end
    $display("points = %0d", sweep_points);
    $finish;
  end

endmodule
