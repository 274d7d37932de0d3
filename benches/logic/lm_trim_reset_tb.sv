// Reset test of lm_trim: no unknown output and the code at mid-scale after rst_n.

`timescale 1ns / 1ps

module lm_trim_reset_tb;

  localparam int         CLOCK_LIMIT = 2000;   // simulated time bound, 50 us
  localparam string      RUN_NAME    = "test";
  localparam logic [4:0] MID_SCALE   = 5'b10000;

`include "lm_trim_harness.svh"

  // CHECK
  // Every output bit that reads x or z counts once, and a known code other than
  // 10000 counts once more.
  int unknown = 0;
  int samples = 0;

  task automatic inspect(input string phase);
    logic [8:0] outputs;
    string names [9];

    names = '{"code[4]", "code[3]", "code[2]", "code[1]", "code[0]", "half", "comp_clk", "done", "scan_out"};
    outputs = {code, half, comp_clk, done, scan_out};
    samples++;
    for (int position = 0; position < 9; position++)
      if (outputs[8 - position] !== 1'b0 && outputs[8 - position] !== 1'b1) begin
        unknown++;
        $display("unknown output %s reads %b %s", names[position], outputs[8 - position], phase);
      end
    if ((^code) !== 1'bx && code !== MID_SCALE) begin
      unknown++;
      $display("wrong code %b %s, expected 10000, counted as an unknown output", code, phase);
    end
  endtask

  // SEQUENCE
  initial begin
    // rst_n low from time 0, every other input unknown
    rst_n = 1'b0;
    {start, comp_out, scan_en, scan_load, scan_in, pd} = 'x;
    #1 inspect("at time 1 ns in reset, inputs unknown");
    tick(3);
    inspect("after three clocks in reset, inputs unknown");

    // production order: inputs idle with pd high, then rst_n released, then pd low
    {start, comp_out, scan_en, scan_load, scan_in} = '0;
    pd = 1'b1;
    tick();
    inspect("in reset, inputs idle, pd high");
    #5 rst_n = 1'b1;
    tick();
    inspect("one clock after rst_n rose, pd high");
    tick(4);
    inspect("five clocks after rst_n rose, pd high");
    pd = 1'b0;
    tick();
    inspect("one clock after pd fell");
    tick(10);
    inspect("eleven clocks after pd fell");

    // rst_n pulsed while a search runs, from a code other than mid-scale
    scan_en = 1'b1;
    scan_load = 1'b1;
    scan_in = 1'b1;
    tick(6);
    scan_en = 1'b0;
    tick();
    scan_load = 1'b0;
    scan_in = 1'b0;
    start = 1'b1;
    tick();
    start = 1'b0;
    comp_out = 1'b1;
    tick(5);
    #5 rst_n = 1'b0;
    #1 inspect("at once after rst_n fell in a search");
    tick(2);
    inspect("two clocks into a reset in a search");
    #5 rst_n = 1'b1;
    tick(3);
    inspect("three clocks after that reset");

    // a reset during pd, with a scan clock running
    pd = 1'b1;
    scan_en = 1'b1;
    tick(2);
    #5 rst_n = 1'b0;
    #1 inspect("at once after rst_n fell under pd with scan_en high");
    tick();
    scan_en = 1'b0;
    #5 rst_n = 1'b1;
    tick(2);
    inspect("two clocks after that reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
