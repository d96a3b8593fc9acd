`timescale 1ns / 1ps

// Trim controller on the mode-ladder model, one case a run (+case=NAME)
module logic_tb;

  parameter int MAX_CLOCKS = 40000;
  parameter int HOLD_CLOCKS = 1000;

  logic clk = 1'b0;
  logic test = 1'bx;
  logic start = 1'b0;
  logic [3:0] trim_a = 4'd3;
  logic [3:0] trim_b = 4'd12;
  logic cmp;
  logic sel, strobe, done, clipped;
  logic [7:0] centre;
  logic [3:0] bank_a, bank_b, code_a, code_b;

  always #5 clk = !clk;

  trim_controller dut (
      .clk    (clk),
      .test   (test),
      .start  (start),
      .trim_a (trim_a),
      .trim_b (trim_b),
      .code_a (code_a),
      .code_b (code_b),
      .done   (done),
      .clipped(clipped),
      .sel    (sel),
      .strobe (strobe),
      .centre (centre),
      .bank_a (bank_a),
      .bank_b (bank_b),
      .cmp    (cmp)
  );

  mode_ladder_model model (
      .clk   (clk),
      .sel   (sel),
      .strobe(strobe),
      .centre(centre),
      .bank_a(bank_a),
      .bank_b(bank_b),
      .level_a(2'bzz),
      .level_b(2'bzz),
      .cmp   (cmp),
      .pa_a  (),
      .pa_b  ()
  );

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    $display("CHECK FAILED at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Outside test mode
  // quiet follows test low with 1 ns of delay, so the reset that test
  // asserts is over before any change counts as a toggle
  logic quiet = 1'b0;
  always @(test) quiet <= #1 (test === 1'b0);

  always @(posedge dut.gated_clock) begin
    if (test !== 1'b1) fail("gated clock rose outside test mode");
  end

  always @(posedge strobe) begin
    if (test !== 1'b1) fail("strobe outside test mode");
  end

  always @(sel or strobe or centre or code_a or code_b or done or clipped) begin
    if (quiet) fail("an output moved outside test mode");
  end

  always @(negedge clk) begin
    if (quiet && test === 1'b0 && (bank_a !== trim_a || bank_b !== trim_b)) begin
      fail($sformatf("banks %0d, %0d outside test mode, trim pins %0d, %0d",
                     bank_a, bank_b, trim_a, trim_b));
    end
    if (test === 1'b1 && (bank_a !== code_a || bank_b !== code_b)) begin
      fail($sformatf("banks %0d, %0d in test mode, search at %0d, %0d", bank_a, bank_b, code_a, code_b));
    end
  end

  // Reset state
  function automatic int unknown_bits();
    logic [27:0] outputs;
    outputs = {code_a, code_b, done, clipped, sel, strobe, centre, bank_a, bank_b};
    unknown_bits = 0;
    for (int i = 0; i < 28; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
    end
  endfunction

  task automatic expect_reset_state(input string when);
    if (code_a !== 4'd8 || code_b !== 4'd8 || done !== 1'b0 || clipped !== 1'b0 || sel !== 1'b0
        || strobe !== 1'b0 || centre !== 8'd128) begin
      fail($sformatf("%s: code_a %0d, code_b %0d, done %b, clipped %b, sel %b, strobe %b, centre %0d",
                     when, code_a, code_b, done, clipped, sel, strobe, centre));
    end
  endtask

  // Power-up: every register starts unknown and test comes up low
  task automatic power_up();
    #2 test = 1'b0;
    repeat (4) @(negedge clk);
    unknown_outputs += unknown_bits();
    expect_reset_state("after power-up");
  endtask

  task automatic enter_test();
    @(negedge clk);
    #1 test = 1'b1;
    repeat (4) @(negedge clk);
    unknown_outputs += unknown_bits();
    expect_reset_state("on entering test mode");
  endtask

  task automatic leave_test();
    @(negedge clk);
    #2 test = 1'b0;
    repeat (3) @(negedge clk);
    expect_reset_state("after test dropped");
    trim_a = 4'd10;
    trim_b = 4'd1;
    repeat (20) @(negedge clk);
    trim_a = 4'd3;
    trim_b = 4'd12;
    repeat (20) @(negedge clk);
  endtask

  // start is asynchronous, so it rises between clock edges
  task automatic pulse_start(input int clocks = 3);
    #3 start = 1'b1;
    repeat (clocks) @(negedge clk);
    #1 start = 1'b0;
  endtask

  // Clocks from the start pulse to done
  int cycles;

  task automatic search_to_done();
    cycles = 0;
    fork
      pulse_start();
      begin
        @(posedge start);
        while (done !== 1'b1) begin
          @(negedge clk);
          cycles++;
          if (cycles >= MAX_CLOCKS) begin
            $fatal(1, "logic_tb: timeout, no done %0d clocks after start", cycles);
          end
        end
      end
    join
  endtask

  // Results hold until the next start, and the detector is left alone
  task automatic hold_results();
    logic [18:0] result;
    @(negedge clk);
    result = {code_a, code_b, done, clipped, sel, centre};
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      if ({code_a, code_b, done, clipped, sel, centre} !== result || strobe !== 1'b0) begin
        fail("results moved after done");
        break;
      end
    end
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic expect_idle(input string when);
    repeat (2000) begin
      @(negedge clk);
      if (strobe !== 1'b0 || done !== 1'b0) begin
        fail($sformatf("%s: a search ran without start", when));
        break;
      end
    end
  endtask

  task automatic report();
    $display("code_a = %0d", code_a);
    $display("code_b = %0d", code_b);
    $display("done = %0d", done);
    $display("clipped = %0d", clipped);
    $display("cycles = %0d", cycles);
    $display("centre = %0d", centre);
  endtask

  initial begin : run
    string name;

    if (!$value$plusargs("case=%s", name)) begin
      $fatal(1, "logic_tb: no case, give +case=NAME");
    end
    power_up();

    // One search from entry into test mode
    if (name == "search") begin
      enter_test();
      search_to_done();
      report();
      hold_results();
      leave_test();

    // test dropped for 300 clocks in the middle of the cell a phase, then a new search
    end else if (name == "test_drop") begin
      enter_test();
      pulse_start();
      wait_clocks(4000);
      if (dut.running !== 1'b1 || done !== 1'b0) begin
        fail("search not under way before test dropped");
      end
      leave_test();
      wait_clocks(260);
      enter_test();
      expect_idle("after test came back");
      search_to_done();
      report();
      hold_results();
      leave_test();

    // start again in the coarse, cell a, re-centre and cell b phases, the
    // last held until after done; none of them may start a search
    end else if (name == "start_busy") begin
      enter_test();
      fork
        search_to_done();
        begin
          @(posedge start);
          wait_clocks(200);
          pulse_start();
          wait_clocks(4300);
          pulse_start();
          wait_clocks(4500);
          pulse_start(100);
          wait_clocks(4900);
          pulse_start(3000);
        end
      join
      report();
      hold_results();
      leave_test();

    // test low for 3 ns while the clock is high, so no gated edge falls in
    // it; the reset must still act at once
    end else if (name == "reset_pulse") begin
      enter_test();
      pulse_start();
      wait_clocks(9000);
      @(posedge clk);
      #1 test = 1'b0;
      #3 test = 1'b1;
      #1;
      expect_reset_state("just after the reset pulse");
      expect_idle("after the reset pulse");
      search_to_done();
      report();
      hold_results();
      leave_test();

    end else begin
      $fatal(1, "logic_tb: unknown case %s", name);
    end

    unknown_outputs += unknown_bits();
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("check_failures = %0d", failures);
    $finish;
  end

endmodule
