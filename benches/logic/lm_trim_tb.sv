// Self-checking testbench of lm_trim around the real-number model lm_model.

`timescale 1ns / 1ps

module lm_trim_tb;

  localparam int         CLOCK_LIMIT   = 40000;    // simulated time bound, 1 ms
  localparam string      RUN_NAME      = "checks";
  localparam int         SEARCH_CLOCKS = 10;
  localparam int         BITS          = 5;
  localparam int         SETTLE_CLOCKS = 40;       // after an offset or code change
  localparam int         WAKE_CLOCKS   = 160;      // after pd falls
  localparam int         AFTER_SCAN    = 6;        // clocks watched after scan_en falls
  localparam real        TOLERANCE_V   = 0.2e-3;   // IF settling left at a strobe or a reading
  localparam real        PD_LEVEL_V    = 0.05;     // if_out above vssa under pd
  localparam logic [4:0] MID_SCALE     = 5'b10000;

  // CASES
  real        BEYOND_V [6]             = '{-0.200, -0.120, -0.0801, 0.0760, 0.120, 0.200};
  int         ROUNDING_CODES [5]       = '{3, 11, 16, 20, 28};
  real        ROUNDING_FRACTIONS [4]   = '{-0.6, -0.4, 0.4, 0.6};
  real        COMPARATOR_OFFSETS_V [2] = '{0.002, -0.002};
  real        SCAN_READ_V [4]          = '{0.0231, -0.0462, 0.0705, 0.0024};
  int         SCAN_CLOCKS [3]          = '{5, 6, 7};  // capture and 4 shifts, a full turn, one past it
  logic [4:0] SCAN_WORDS [5]           = '{5'b00000, 5'b11111, 5'b01010, 5'b10101, 5'b00111};
  real        THROUGH_PD_V [3]         = '{0.0177, -0.0581, 0.0502};
  logic [4:0] PD_WORDS [2]             = '{5'b11001, 5'b00011};

`define LM_TRIM_WITH_MODEL
`include "lm_trim_harness.svh"
`undef LM_TRIM_WITH_MODEL

  int strobes = 0;
  always @(posedge comp_clk) strobes++;

  // CHECKS
  int checks = 0;
  int failures = 0;

  function automatic void check(input string name, input bit pass, input string detail);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endfunction

  function automatic string mv(input real volts);
    return $sformatf("%.3f mV", 1e3 * volts);
  endfunction

  function automatic real residual();
    return if_out - model.vref_v;
  endfunction

  // if_out - vref that the DAC gives for a code, half low
  function automatic real dac_residual(input logic [4:0] word);
    return model.offset_v - model.dac_step_v * (word - 16.0);
  endfunction

  // The search keeps a bit while if_out, with the half unit in, is above the
  // comparator's threshold, so it ends at the largest such code, or 0.
  function automatic logic [4:0] expected_code(input real offset);
    logic [4:0] best;
    best = 5'd0;
    for (int trial = 1; trial < 32; trial++)
      if (offset - model.dac_step_v * (trial - 16.5) > model.comp_offset_v) best = trial[4:0];
    return best;
  endfunction

  // Offsets that the DAC can bring within half a step of the comparator's threshold
  function automatic bit within_range(input real offset);
    return offset - model.comp_offset_v >= -16.5 * model.dac_step_v &&
           offset - model.comp_offset_v <= 15.5 * model.dac_step_v;
  endfunction

  // A code within the IF settling tolerance of a decision may go either way
  function automatic bit code_fits(input real offset, input logic [4:0] word);
    return word >= expected_code(offset - TOLERANCE_V) && word <= expected_code(offset + TOLERANCE_V);
  endfunction

  // STEPS
  // Search from a start pulse, with a second start pulse at clock restart_at when
  // restart_at > 0. Checks the length, the strobes and the half unit.
  task automatic run_search(input string name, input int restart_at, input bit hold_start);
    int length;
    int strobes_before;
    bit half_high;

    strobes_before = strobes;
    half_high = 1'b1;
    start = 1'b1;
    tick();
    if (!hold_start) start = 1'b0;
    length = 0;
    while (done !== 1'b1 && length < 4 * SEARCH_CLOCKS) begin
      if (half !== 1'b1) half_high = 1'b0;
      if (length + 1 == restart_at) start = 1'b1;
      tick();
      if (length + 1 == restart_at && !hold_start) start = 1'b0;
      length++;
    end

    check({name, ": search length"}, length == SEARCH_CLOCKS,
          $sformatf("done after %0d clocks, expected %0d", length, SEARCH_CLOCKS));
    check({name, ": strobes"}, strobes - strobes_before == BITS,
          $sformatf("%0d comparator strobes, expected %0d", strobes - strobes_before, BITS));
    check({name, ": half during the search"}, half_high, "half fell before done");
    check({name, ": half and strobe after done"}, half === 1'b0 && comp_clk === 1'b0,
          $sformatf("half %b, comp_clk %b", half, comp_clk));
  endtask

  // A search at a given untrimmed offset: the code found and the residual
  task automatic trim_at(input string name, input real offset);
    logic [4:0] want;

    model.offset_v = offset;
    tick(SETTLE_CLOCKS);
    run_search(name, 0, 1'b0);
    tick(8);
    want = expected_code(offset);
    check({name, ": code"}, code_fits(offset, code),
          $sformatf("offset %s, code %b, expected %b", mv(offset), code, want));
    check({name, ": DAC follows the code"}, $abs(residual() - dac_residual(code)) <= TOLERANCE_V,
          $sformatf("residual %s, expected %s for code %b", mv(residual()), mv(dac_residual(code)), code));
    if (within_range(offset))
      check({name, ": residual within half a step"},
            $abs(residual() - model.comp_offset_v) <= 0.5 * model.dac_step_v + TOLERANCE_V,
            $sformatf("offset %s, residual %s, comparator offset %s, half step %s", mv(offset),
                      mv(residual()), mv(model.comp_offset_v), mv(0.5 * model.dac_step_v)));
  endtask

  // A read of the given number of scan clocks with scan_load low: the first clock
  // captures the code, later ones shift it out MSB first and recirculate it, so
  // scan_out gives the code's bits MSB first, and past the fifth clock its bits
  // again from the MSB. The code register is checked on every clock from scan_en
  // rising to AFTER_SCAN clocks after it falls, and must never change. Five and
  // seven clocks leave the shift register rotated, so a scan that stored it into
  // the code register without scan_load would change any code but 00000 and 11111;
  // six clocks rotate it back onto the code and could not show that. if_out must
  // be left unchanged too.
  task automatic scan_read(input string name, input int clocks, input logic level);
    logic [4:0] held;
    logic [4:0] word;
    logic [15:0] bits;      // scan_out after each scan clock, the first in bit 0
    logic [15:0] expected;
    real start_residual;
    int changed_at;
    logic [4:0] changed_to;
    string after_word;
    string after_expected;
    string change;

    held = code;
    start_residual = residual();
    changed_at = 0;
    changed_to = held;
    bits = 'x;
    expected = 'x;
    scan_en = 1'b1;
    scan_load = 1'b0;
    scan_in = level;
    for (int clock = 1; clock <= clocks + AFTER_SCAN; clock++) begin
      tick();
      if (clock <= clocks) begin
        bits[clock - 1] = scan_out;
        expected[clock - 1] = held[4 - (clock - 1) % BITS];
      end
      if (clock == clocks) scan_en = 1'b0;
      if (code !== held && changed_at == 0) begin
        changed_at = clock;
        changed_to = code;
      end
    end
    scan_in = 1'b0;

    for (int position = 4; position >= 0; position--) word[position] = bits[4 - position];
    check({name, ": word read"}, word === held, $sformatf("read %b, code %b", word, held));
    if (clocks > BITS) begin
      after_word = "";
      after_expected = "";
      for (int clock = BITS + 1; clock <= clocks; clock++) begin
        after_word = $sformatf("%s%b", after_word, bits[clock - 1]);
        after_expected = $sformatf("%s%b", after_expected, expected[clock - 1]);
      end
      check({name, ": bits after the word"}, after_word == after_expected,
            $sformatf("scan clocks %0d to %0d read %s, expected %s, code %b", BITS + 1, clocks,
                      after_word, after_expected, held));
    end
    if (changed_at == 0)
      change = $sformatf("code %b after the scan, %b before", code, held);
    else if (changed_at <= clocks)
      change = $sformatf("code %b at scan clock %0d of %0d, %b before the scan", changed_to, changed_at,
                         clocks, held);
    else
      change = $sformatf("code %b at clock %0d after scan_en fell, %b before the scan", changed_to,
                         changed_at - clocks, held);
    check({name, ": code unchanged"}, changed_at == 0 && code === held, change);
    tick(SETTLE_CLOCKS);
    check({name, ": if_out unchanged"}, $abs(residual() - start_residual) <= TOLERANCE_V,
          $sformatf("residual %s after the scan, %s before", mv(residual()), mv(start_residual)));
  endtask

  // Capture, five bits shifted in MSB first, then the store clock with scan_load still high
  task automatic scan_write(input string name, input logic [4:0] word);
    logic [4:0] held;
    bit steady;

    held = code;
    steady = 1'b1;
    scan_en = 1'b1;
    scan_load = 1'b1;
    tick();
    for (int position = 4; position >= 0; position--) begin
      scan_in = word[position];
      tick();
      if (code !== held) steady = 1'b0;
    end
    scan_en = 1'b0;
    tick();
    scan_load = 1'b0;
    scan_in = 1'b0;
    tick();

    check({name, ": code held while shifting"}, steady,
          $sformatf("code left %b before the store clock", held));
    check({name, ": code written"}, code === word, $sformatf("code %b, written %b", code, word));
  endtask

  task automatic check_dac(input string name);
    check({name, ": DAC follows the code"}, $abs(residual() - dac_residual(code)) <= TOLERANCE_V,
          $sformatf("residual %s, expected %s for code %b", mv(residual()), mv(dac_residual(code)), code));
  endtask

  // SEQUENCE
  initial begin
    logic [4:0] kept;
    logic [4:0] prior;
    real kept_residual;
    real offset;
    real comparator_offset;
    int strobes_before;
    bit steady;
    string name;

    model.step_s = 1e-9;
    comparator_offset = model.comp_offset_v;

    // reset with pd high, then wake
    tick(4);
    #5 rst_n = 1'b1;
    tick(2);
    check("reset: code", code === MID_SCALE, $sformatf("code %b", code));
    pd = 1'b0;
    tick(WAKE_CLOCKS);
    check("wake: no search without start", strobes == 0 && half === 1'b0,
          $sformatf("%0d strobes, half %b", strobes, half));

    // OFFSETS OVER THE TRIM RANGE AND BEYOND
    // Step centres from three steps below code 0 to three above code 31
    for (int centre = -3; centre <= 34; centre++) begin
      offset = model.comp_offset_v + model.dac_step_v * (centre - 16);
      trim_at($sformatf("range %0d", centre), offset);
    end
    foreach (BEYOND_V[index]) begin
      offset = BEYOND_V[index];
      trim_at($sformatf("beyond the ends, %s", mv(offset)), offset);
      check($sformatf("beyond the ends, %s: saturated", mv(offset)),
            code === (offset < 0.0 ? 5'd0 : 5'd31), $sformatf("code %b", code));
    end

    // HALF UNIT ROUNDING
    // 0.4 of a step from a centre stays, 0.6 rounds to the next code
    foreach (ROUNDING_CODES[index]) begin
      int centre;
      centre = ROUNDING_CODES[index];
      foreach (ROUNDING_FRACTIONS[part]) begin
        real fraction;
        fraction = ROUNDING_FRACTIONS[part];
        offset = model.comp_offset_v + model.dac_step_v * (centre - 16 + fraction);
        trim_at($sformatf("rounding %0d, %.1f", centre, fraction), offset);
        check($sformatf("rounding %0d, %.1f: rounded code", centre, fraction),
              code === centre + (fraction > 0.5 ? 1 : 0) - (fraction < -0.5 ? 1 : 0),
              $sformatf("code %0d", code));
      end
    end

    // COMPARATOR OFFSET
    // The residual window moves with the comparator's offset, 2 mV either way
    foreach (COMPARATOR_OFFSETS_V[index]) begin
      model.comp_offset_v = COMPARATOR_OFFSETS_V[index];
      foreach (SCAN_READ_V[case_index]) begin
        offset = SCAN_READ_V[case_index];
        trim_at($sformatf("comparator offset %s at %s", mv(model.comp_offset_v), mv(offset)), offset);
      end
    end
    model.comp_offset_v = comparator_offset;

    // SCAN READ, REVIEW CASE R2
    foreach (SCAN_READ_V[index]) begin
      offset = SCAN_READ_V[index];
      trim_at($sformatf("scan read at %s", mv(offset)), offset);
      foreach (SCAN_CLOCKS[length])
        for (int level = 0; level <= 1; level++)
          scan_read($sformatf("scan read at %s, %0d clocks, scan_in %0d", mv(offset), SCAN_CLOCKS[length],
                              level), SCAN_CLOCKS[length], 1'(level));
    end

    // SCAN WRITE
    model.offset_v = 0.012;
    foreach (SCAN_WORDS[index]) begin
      logic [4:0] word;
      word = SCAN_WORDS[index];
      name = $sformatf("scan write %b", word);
      scan_write(name, word);
      tick(SETTLE_CLOCKS);
      check_dac(name);
      foreach (SCAN_CLOCKS[length])
        scan_read($sformatf("%s, read back in %0d clocks", name, SCAN_CLOCKS[length]), SCAN_CLOCKS[length],
                  1'b1);
    end

    // PD IN THE MIDDLE OF A SEARCH
    // pd rises half a clock after each clock of the search. half and comp_clk must
    // fall at once, the next clock must end the search and restore the code held
    // before it, and a later start must run a whole search.
    for (int point = 0; point < SEARCH_CLOCKS; point++) begin
      name = $sformatf("pd at search clock %0d", point);
      prior = 5'(3 + 7 * point);
      model.offset_v = 0.003 * point - 0.011;
      scan_write({name, ", prior code"}, prior);
      tick(SETTLE_CLOCKS);
      start = 1'b1;
      tick();
      start = 1'b0;
      tick(point);
      #11 pd = 1'b1;
      #1;
      check({name, ": half and strobe fall at once"}, half === 1'b0 && comp_clk === 1'b0,
            $sformatf("half %b, comp_clk %b", half, comp_clk));
      strobes_before = strobes;
      tick();
      check({name, ": code restored"}, code === prior, $sformatf("code %b, held before %b", code, prior));
      check({name, ": done low"}, done === 1'b0, $sformatf("done %b", done));

      // start under pd is ignored
      tick(4);
      start = 1'b1;
      tick();
      start = 1'b0;
      tick(4);
      check({name, ": idle under pd"}, code === prior && strobes == strobes_before && half === 1'b0,
            $sformatf("code %b, %0d strobes", code, strobes - strobes_before));

      pd = 1'b0;
      tick(WAKE_CLOCKS);
      check({name, ": no search after wake"}, strobes == strobes_before && code === prior && done === 1'b0,
            $sformatf("%0d strobes, code %b, done %b", strobes - strobes_before, code, done));
      check_dac({name, ", wake"});
      trim_at({name, ", next search"}, model.offset_v);
    end

    // RST_N IN THE MIDDLE OF A SEARCH
    for (int point = 0; point < SEARCH_CLOCKS; point++) begin
      name = $sformatf("rst_n at search clock %0d", point);
      prior = 5'(5 + 9 * point);
      model.offset_v = 0.041 - 0.007 * point;
      scan_write({name, ", prior code"}, prior);
      tick(SETTLE_CLOCKS);
      start = 1'b1;
      tick();
      start = 1'b0;
      tick(point);
      #11 rst_n = 1'b0;
      #1;
      check({name, ": outputs reset at once"},
            code === MID_SCALE && half === 1'b0 && comp_clk === 1'b0 && done === 1'b0 && scan_out === 1'b0,
            $sformatf("code %b, half %b, comp_clk %b, done %b, scan_out %b", code, half, comp_clk, done,
                      scan_out));
      tick(2);
      #5 rst_n = 1'b1;
      strobes_before = strobes;
      tick(SETTLE_CLOCKS);
      check({name, ": idle after reset"}, code === MID_SCALE && strobes == strobes_before && half === 1'b0,
            $sformatf("code %b, %0d strobes", code, strobes - strobes_before));
      check_dac({name, ", mid-scale"});
      trim_at({name, ", next search"}, model.offset_v);
    end

    // START WHILE A SEARCH RUNS
    for (int point = 1; point < SEARCH_CLOCKS; point++) begin
      name = $sformatf("start again at search clock %0d", point);
      model.offset_v = 0.0037 * point - 0.019;
      tick(SETTLE_CLOCKS);
      run_search(name, point, 1'b0);
      tick(8);
      check({name, ": code"}, code_fits(model.offset_v, code),
            $sformatf("code %b, expected %b", code, expected_code(model.offset_v)));
    end

    name = "start held high";
    model.offset_v = 0.0333;
    tick(SETTLE_CLOCKS);
    run_search(name, 0, 1'b1);
    strobes_before = strobes;
    kept = code;
    tick(3 * SEARCH_CLOCKS);
    start = 1'b0;
    tick();
    check({name, ": one search only"}, strobes == strobes_before && code === kept && done === 1'b1,
          $sformatf("%0d more strobes, code %b, done %b", strobes - strobes_before, code, done));

    // CODE KEPT THROUGH PD, WRITTEN BACK AT WAKE-UP
    foreach (THROUGH_PD_V[index]) begin
      offset = THROUGH_PD_V[index];
      name = $sformatf("through pd at %s", mv(offset));
      trim_at(name, offset);
      kept = code;
      kept_residual = residual();
      pd = 1'b1;
      steady = 1'b1;
      for (int count = 0; count < SETTLE_CLOCKS; count++) begin
        tick();
        if (code !== kept || half !== 1'b0 || comp_clk !== 1'b0) steady = 1'b0;
      end
      check({name, ": code held under pd"}, steady, $sformatf("code %b, kept %b", code, kept));
      check({name, ": IF off under pd"}, if_out < vssa + PD_LEVEL_V, $sformatf("if_out %.4f V", if_out));
      pd = 1'b0;
      tick(WAKE_CLOCKS);
      check({name, ": code after wake"}, code === kept, $sformatf("code %b, kept %b", code, kept));
      check({name, ": residual after wake"}, $abs(residual() - kept_residual) <= TOLERANCE_V,
            $sformatf("residual %s, %s before pd", mv(residual()), mv(kept_residual)));
    end

    // SCAN WRITE UNDER PD
    foreach (PD_WORDS[index]) begin
      logic [4:0] word;
      word = PD_WORDS[index];
      name = $sformatf("scan write %b under pd", word);
      model.offset_v = -0.027;
      pd = 1'b1;
      tick(4);
      scan_write(name, word);
      tick(4);
      pd = 1'b0;
      tick(WAKE_CLOCKS);
      check({name, ": code after wake"}, code === word, $sformatf("code %b", code));
      check_dac({name, ", wake"});
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
