`timescale 1ns / 1ps

// Trim search on the model's detector, one full search from reset
module search_tb;

  parameter int SHIFT_EIGHTHS = 17;
  parameter int FINE_STROBES = 127;
  parameter int MAX_CLOCKS = 40000;
  parameter int HOLD_CLOCKS = 2000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic cmp;
  logic sel, strobe, done, clipped;
  logic [7:0] centre;
  logic [3:0] bank_a, bank_b;

  always #5 clk = !clk;

  trim_search #(
      .SHIFT_EIGHTHS(SHIFT_EIGHTHS),
      .FINE_STROBES (FINE_STROBES)
  ) search (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .sel(sel),
      .strobe(strobe),
      .centre(centre),
      .bank_a(bank_a),
      .bank_b(bank_b),
      .done(done),
      .clipped(clipped)
  );

  // the search drives the detector alone, so the level words float and no cell switches
  mode_ladder_model model (
      .clk(clk),
      .sel(sel),
      .strobe(strobe),
      .centre(centre),
      .bank_a(bank_a),
      .bank_b(bank_b),
      .level_a(2'bzz),
      .level_b(2'bzz),
      .cmp(cmp),
      .pa_a(),
      .pa_b()
  );

  function automatic logic outputs_unknown();
    outputs_unknown = ^{sel, strobe, centre, bank_a, bank_b, done, clipped} === 1'bx;
  endfunction

  initial begin : run
    int cycles;
    logic [16:0] result;

    // Reset
    repeat (3) @(negedge clk);
    $display("unknown_before_reset = %0d", outputs_unknown());
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    $display("unknown_after_reset = %0d", outputs_unknown());
    $display("reset_sel = %0d", sel);
    $display("reset_strobe = %0d", strobe);
    $display("reset_centre = %0d", centre);
    $display("reset_bank_a = %0d", bank_a);
    $display("reset_bank_b = %0d", bank_b);
    $display("reset_done = %0d", done);
    $display("reset_clipped = %0d", clipped);

    // Search
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done) begin
      if (cycles >= MAX_CLOCKS) begin
        $fatal(1, "search_tb: timeout, no done after %0d clocks", cycles);
      end
      @(negedge clk);
      cycles++;
    end

    // Results must not move until the next start
    result = {sel, bank_a, bank_b, centre};
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      if ({sel, bank_a, bank_b, centre} != result || !done || strobe) begin
        $fatal(1, "search_tb: results moved after done");
      end
    end

    $display("code_a = %0d", bank_a);
    $display("code_b = %0d", bank_b);
    $display("centre = %0d", centre);
    $display("centre_eighths = %0d", search.level);
    $display("clipped = %0d", clipped);
    $display("cycles = %0d", cycles);
    $display("filtered_mv = %0.3f", model.filtered * 1000.0);
    $finish;
  end

endmodule
