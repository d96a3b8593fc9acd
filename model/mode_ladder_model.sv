`timescale 1ns / 1ps

// Real-number model of the trim detector: cell and reference delays, XOR, RC filter and comparator
module mode_ladder_model (
    input  logic       clk,
    input  logic       sel,
    input  logic       strobe,
    input  logic [7:0] centre,
    input  logic [3:0] bank_a,
    input  logic [3:0] bank_b,
    output logic       cmp
);

  localparam int COUNT = 29;

  string names[COUNT];
  real values[COUNT];
  bit given[COUNT];

  // Parameters by name
  real vdrv, period_ps, tau_ns;
  real cell_d0[4], cell_lsb[4], cell_q[4];
  real ref_d0[2], ref_unit[2], ref_q[2];
  real xor_gain, xor_offset_v, sel_a_ps, sel_b_ps;
  real threshold_v, offset_v, noise_v;
  integer seed;

  real filtered = 0.0;
  real detector_v = 0.0;
  real last_edge = -1.0;
  logic loaded = 1'b0;

  function automatic int find(input string name);
    find = -1;
    for (int i = 0; i < COUNT; i++) begin
      if (names[i] == name) find = i;
    end
  endfunction

  function automatic real lookup(input string name);
    int index;
    index = find(name);
    if (index < 0) $fatal(1, "mode_ladder_model: no parameter slot for %s", name);
    lookup = values[index];
  endfunction

  // Delays in ps, edge 0 rise and 1 fall, a cell through its selector path
  function automatic real cell_delay(input int cell_index, input int edge_index, input real code);
    int i;
    i = 2 * cell_index + edge_index;
    cell_delay = cell_d0[i] + cell_lsb[i] * code + cell_q[i] * code * code
               + (cell_index == 0 ? sel_a_ps : sel_b_ps);
  endfunction

  function automatic real ref_delay(input int edge_index, input real units);
    ref_delay = ref_d0[edge_index] + ref_unit[edge_index] * units
              + ref_q[edge_index] * units * units;
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // Parameter file
  initial begin : read_parameters
    string file, line, name, rest, cells[2], edges[2], missing;
    real value;
    integer handle, fields, number, index;

    names[0] = "vdrv";
    names[1] = "period_ps";
    names[2] = "tau_ns";
    cells[0] = "a";
    cells[1] = "b";
    edges[0] = "rise";
    edges[1] = "fall";
    for (int c = 0; c < 2; c++) begin
      for (int e = 0; e < 2; e++) begin
        names[3+6*c+3*e] = $sformatf("cell_%s_%s_d0", cells[c], edges[e]);
        names[4+6*c+3*e] = $sformatf("cell_%s_%s_lsb", cells[c], edges[e]);
        names[5+6*c+3*e] = $sformatf("cell_%s_%s_q", cells[c], edges[e]);
      end
    end
    for (int e = 0; e < 2; e++) begin
      names[15+3*e] = $sformatf("ref_%s_d0", edges[e]);
      names[16+3*e] = $sformatf("ref_%s_unit", edges[e]);
      names[17+3*e] = $sformatf("ref_%s_q", edges[e]);
    end
    names[21] = "xor_gain";
    names[22] = "xor_offset_v";
    names[23] = "sel_a_ps";
    names[24] = "sel_b_ps";
    names[25] = "threshold_v";
    names[26] = "offset_v";
    names[27] = "noise_v";
    names[28] = "seed";

    if (!$value$plusargs("params=%s", file)) begin
      $fatal(1, "mode_ladder_model: no parameter file, give +params=FILE");
    end
    handle = $fopen(file, "r");
    if (handle == 0) begin
      $fatal(1, "mode_ladder_model: cannot open parameter file %s", file);
    end

    number = 0;
    while ($fgets(line, handle) > 0) begin
      number++;
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n") begin
        line = line.substr(0, line.len() - 2);
      end
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields < 1 || name.substr(0, 0) == "#") continue;
      if (fields < 2 || (fields == 3 && rest.substr(0, 0) != "#")) begin
        $fatal(1, "mode_ladder_model: %s line %0d: expected 'name value', got '%s'",
               file, number, line);
      end
      index = find(name);
      if (index < 0) begin
        $fatal(1, "mode_ladder_model: %s line %0d: unknown parameter %s", file, number, name);
      end
      if (given[index]) begin
        $fatal(1, "mode_ladder_model: %s line %0d: parameter %s given twice", file, number, name);
      end
      values[index] = value;
      given[index] = 1'b1;
    end
    $fclose(handle);

    missing = "";
    for (int i = 0; i < COUNT; i++) begin
      if (!given[i]) missing = {missing, " ", names[i]};
    end
    if (missing != "") begin
      $fatal(1, "mode_ladder_model: %s: missing parameter%s", file, missing);
    end

    vdrv = lookup("vdrv");
    period_ps = lookup("period_ps");
    tau_ns = lookup("tau_ns");
    for (int c = 0; c < 2; c++) begin
      for (int e = 0; e < 2; e++) begin
        cell_d0[2*c+e] = lookup($sformatf("cell_%s_%s_d0", cells[c], edges[e]));
        cell_lsb[2*c+e] = lookup($sformatf("cell_%s_%s_lsb", cells[c], edges[e]));
        cell_q[2*c+e] = lookup($sformatf("cell_%s_%s_q", cells[c], edges[e]));
      end
    end
    for (int e = 0; e < 2; e++) begin
      ref_d0[e] = lookup($sformatf("ref_%s_d0", edges[e]));
      ref_unit[e] = lookup($sformatf("ref_%s_unit", edges[e]));
      ref_q[e] = lookup($sformatf("ref_%s_q", edges[e]));
    end
    xor_gain = lookup("xor_gain");
    xor_offset_v = lookup("xor_offset_v");
    sel_a_ps = lookup("sel_a_ps");
    sel_b_ps = lookup("sel_b_ps");
    threshold_v = lookup("threshold_v");
    offset_v = lookup("offset_v");
    noise_v = lookup("noise_v");
    seed = $rtoi(lookup("seed"));

    if (period_ps <= 0.0 || tau_ns <= 0.0) begin
      $fatal(1, "mode_ladder_model: %s: period_ps and tau_ns must be positive", file);
    end
    loaded = 1'b1;
  end

  // XOR average and RC filter, one update per clock
  always @(posedge clk) begin : filter
    real now, step, rise, fall;
    int selected, code;

    now = $realtime * 1000.0;
    if (loaded && last_edge >= 0.0 && ^{sel, centre, bank_a, bank_b} !== 1'bx) begin
      step = now - last_edge;
      // The toggle runs at half the clock rate, so a clock other than
      // period_ps / 2 would make the average and the filter disagree.
      if (magnitude(step - period_ps / 2.0) > 0.01 * period_ps) begin
        $fatal(1, "mode_ladder_model: clock period %0.1f ps, parameters expect %0.1f ps",
               step, period_ps / 2.0);
      end
      selected = sel ? 1 : 0;
      code = sel ? int'(bank_b) : int'(bank_a);
      rise = ref_delay(0, real'(centre)) - cell_delay(selected, 0, real'(code));
      fall = ref_delay(1, real'(centre)) - cell_delay(selected, 1, real'(code));
      detector_v = xor_gain * vdrv * (magnitude(rise) + magnitude(fall)) / period_ps
                 + xor_offset_v;
      filtered = filtered + (detector_v - filtered) * (1.0 - $exp(-step / (tau_ns * 1000.0)));
    end
    last_edge = now;
  end

  // Comparator, latched on the strobe
  always @(posedge strobe) begin : comparator
    real noise;
    if (!loaded) begin
      cmp <= 1'bx;
    end else begin
      noise = noise_v * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
      cmp <= filtered + offset_v + noise > threshold_v;
    end
  end

endmodule
