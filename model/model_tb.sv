`timescale 1ns / 1ps

// Level sequences through the model, the PA pins written in the switching bench's
// waveform format so the same measurements read both
module model_tb;

  parameter real VDRV = 1.8;
  parameter real SAMPLE_PS = 2.0;

  logic clk = 1'b0;
  logic [1:0] level_a, level_b;
  logic [3:0] bank_a, bank_b;
  logic cmp;
  real pa_a, pa_b;

  mode_ladder_model model (
      .clk(clk),
      .sel(),
      .strobe(),
      .centre(),
      .bank_a(bank_a),
      .bank_b(bank_b),
      .level_a(level_a),
      .level_b(level_b),
      .cmp(cmp),
      .pa_a(pa_a),
      .pa_b(pa_b)
  );

  // +levels_a=DIGITS +levels_b=DIGITS, one level a clock from the first edge at 10 ns;
  // +code_a=N +code_b=N; +waves=FILE
  string levels_a, levels_b, file;
  int code_a, code_b, handle;

  function automatic int digit(input string text, input int index);
    string character;
    character = text.substr(index, index);
    digit = -1;
    for (int level = 0; level < 4; level++) begin
      if (character == $sformatf("%0d", level)) digit = level;
    end
    if (digit < 0) $fatal(1, "model_tb: level '%s' is not 0 to 3", character);
  endfunction

  initial begin : run
    int sequence_a[$], sequence_b[$];
    real edge_ps;

    if (!$value$plusargs("levels_a=%s", levels_a) || !$value$plusargs("levels_b=%s", levels_b)) begin
      $fatal(1, "model_tb: give +levels_a=DIGITS and +levels_b=DIGITS");
    end
    if (levels_a.len() != levels_b.len() || levels_a.len() == 0) begin
      $fatal(1, "model_tb: the two level sequences differ in length");
    end
    if (!$value$plusargs("code_a=%d", code_a) || !$value$plusargs("code_b=%d", code_b)) begin
      $fatal(1, "model_tb: give +code_a=N and +code_b=N");
    end
    if (!$value$plusargs("waves=%s", file)) begin
      $fatal(1, "model_tb: give +waves=FILE");
    end
    for (int i = 0; i < levels_a.len(); i++) begin
      sequence_a.push_back(digit(levels_a, i));
      sequence_b.push_back(digit(levels_b, i));
    end
    handle = $fopen(file, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", file);
    $fwrite(handle, "time clk vdrv pa_a pa_b a_w1 a_w0 b_w1 b_w0\n");

    // The clock rises at 10 ns and every 10 ns after, each word is set 4 ns before its
    // edge, and the pins are written every SAMPLE_PS for 4 ns from each edge. The
    // written clock crosses half its swing on the edge.
    bank_a = code_a[3:0];
    bank_b = code_b[3:0];
    level_a = 2'(sequence_a[0]);
    level_b = 2'(sequence_b[0]);
    for (int symbol = 0; symbol < sequence_a.size(); symbol++) begin
      edge_ps = 10000.0 * (symbol + 1);
      if (symbol > 0) begin
        row(edge_ps - 4000.0 - SAMPLE_PS, 0.0);
        level_a = 2'(sequence_a[symbol]);
        level_b = 2'(sequence_b[symbol]);
      end
      row(edge_ps - 4000.0, 0.0);
      row(edge_ps - SAMPLE_PS, 0.0);
      #((edge_ps - $realtime * 1000.0) / 1000.0);
      clk = 1'b1;
      row(edge_ps, VDRV / 2.0);
      for (real t = edge_ps + SAMPLE_PS; t < edge_ps + 4000.0; t += SAMPLE_PS) row(t, VDRV);
      row(edge_ps + 5000.0 - SAMPLE_PS, VDRV);
      #((edge_ps + 5000.0 - $realtime * 1000.0) / 1000.0);
      clk = 1'b0;
      row(edge_ps + 5000.0, 0.0);
    end
    row(10000.0 * (sequence_a.size() + 1) - SAMPLE_PS, 0.0);
    $fclose(handle);
    $finish;
  end

  task automatic row(input real time_ps, input real clock_v);
    #((time_ps - $realtime * 1000.0) / 1000.0);
    $fwrite(handle, "%0.6e %0.4f %0.4f %0.6f %0.6f %0.1f %0.1f %0.1f %0.1f\n", time_ps * 1.0e-12,
            clock_v, VDRV, pa_a, pa_b, VDRV * level_a[1], VDRV * level_a[0], VDRV * level_b[1],
            VDRV * level_b[0]);
  endtask

endmodule
