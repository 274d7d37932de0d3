// Pins, clock and instances shared by the lm_trim testbenches.

  // The including testbench gives CLOCK_LIMIT and RUN_NAME. With LM_TRIM_WITH_MODEL
  // defined, lm_model closes the loop and every control starts idle; without it the
  // controls start unknown.
  localparam real CLOCK_NS = 25.0;  // 40 MHz

`ifdef LM_TRIM_WITH_MODEL
  // SUPPLIES AND CONTROLS
  real vdda = 1.8;
  real vssa = 0.0;
  real vddd = 1.8;
  real rf_in = 0.0;
  real lo_p = 0.0;
  real lo_n = 0.0;

  logic clk       = 1'b0;
  logic rst_n     = 1'b0;
  logic start     = 1'b0;
  logic scan_en   = 1'b0;
  logic scan_load = 1'b0;
  logic scan_in   = 1'b0;
  logic pd        = 1'b1;
`else
  // CONTROLS
  logic clk = 1'b0;
  logic rst_n, start, scan_en, scan_load, scan_in, pd;
`endif

  logic [4:0] code;
  logic       half;
  logic       comp_clk;
  logic       comp_out;
  logic       done;
  logic       scan_out;

  // DESIGN AND MODEL
  lm_trim trim (
      .clk(clk), .rst_n(rst_n), .start(start), .comp_out(comp_out), .scan_en(scan_en),
      .scan_load(scan_load), .scan_in(scan_in), .pd(pd), .code(code), .half(half),
      .comp_clk(comp_clk), .done(done), .scan_out(scan_out)
  );

`ifdef LM_TRIM_WITH_MODEL
  real if_out;

  lm_model model (
      .rf_in(rf_in), .lo_p(lo_p), .lo_n(lo_n), .if_out(if_out), .code(code), .half(half),
      .comp_clk(comp_clk), .comp_out(comp_out), .pd(pd), .vdda(vdda), .vssa(vssa), .vddd(vddd)
  );
`endif

  // CLOCK AND BOUND
  always #(CLOCK_NS / 2.0) clk = ~clk;

  int clocks = 0;
  always @(posedge clk) begin
    clocks++;
    if (clocks > CLOCK_LIMIT) begin
      $display("stopped at the clock limit (%0d clocks) before the end of the %s", CLOCK_LIMIT, RUN_NAME);
      $finish;
    end
  end

  // Returns 1 ns after a rising clock edge, so stimulus set next is clear of both edges
  task automatic tick(input int count = 1);
    repeat (count) @(posedge clk);
    #1;
  endtask
