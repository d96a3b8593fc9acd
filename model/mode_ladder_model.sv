`timescale 1ns / 1ps

// Real-number model of the two switching cells and the trim detector. On a clock edge
// that changes a cell's level, the old switch's gates and the new one's follow their
// edges, every switch device is a current law of its gate, rail and PA voltages, and the
// PA pin and the four rail pins are integrated from those currents with the load, the
// array capacitance and the gates' coupling into the pin. The detector times each cell
// by the 0->3 and 3->0 delays of these same transitions.
module mode_ladder_model (
    input  logic       clk,
    input  logic       sel,
    input  logic       strobe,
    input  logic [7:0] centre,
    input  logic [3:0] bank_a,
    input  logic [3:0] bank_b,
    input  logic [1:0] level_a,
    input  logic [1:0] level_b,
    output logic       cmp,
    output real        pa_a,
    output real        pa_b
);

  // Devices in this order: p18, p14, p10, n10, n06
  localparam int DEVICES = 5;

  // Integration step and sample spacing of a transition, ps
  localparam real STEP_PS = 0.5;
  localparam int SAMPLE_STEPS = 2;

  // A transition is integrated this long past its latest gate edge, ps
  localparam real SETTLE_PS = 1000.0;

  // Saturation takes the channel charge off the drain side: the drain's share of the
  // gate-to-channel coupling falls from 1/2 at Vds = 0 to 4/15 in saturation, and the
  // source's to 2/5 (Ward and Dutton partition).
  localparam real DRAIN_SATURATED = 8.0 / 15.0;
  localparam real SOURCE_SATURATED = 4.0 / 5.0;

  string device_names[DEVICES] = '{"p18", "p14", "p10", "n10", "n06"};
  string gate_names[DEVICES] = '{"g18", "g14", "g10p", "g10n", "g06"};
  string cell_names[2] = '{"a", "b"};
  int device_rail[DEVICES] = '{3, 2, 1, 1, 0};
  bit device_pmos[DEVICES] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0};

  // Parameters, and the runs the benches take them from:
  //   vt, body, drive, alpha, kappa, lambda, soft, gamma: DC sweeps of the extracted
  //     core's switch devices, each gate against the pin
  //   pa_pf, coupling_off_pf, coupling_on_pf: AC of that core, its gates held by sources
  //   channel_v: the charge a pin held at the rail takes as each switch breaks
  //   gate_k_*, gate_tau_*: AC of the core with its gates held by their own tails
  //   gate edges (*_ps, lead, tail, start, end): both cells' switch gates in a level run
  //   d0, lsb, q: the cells' PA pins at their 50% crossing, at two codes (model bench) or
  //     in test mode at three codes and at mid codes (trim bench)
  //   rails, rail_ohm, rail_pf, load_ohm, load_pf: the benches' own elements
  string names[$];
  real values[$];
  bit given[$];

  real vdrv, rail_v[4], rail_ohm, rail_pf, load_ohm, load_pf, pa_pf;
  real threshold[DEVICES], body[DEVICES], drive[DEVICES], alpha[DEVICES], kappa[DEVICES];
  real lambda[DEVICES], smoothing[DEVICES], gamma[DEVICES];
  real coupling_off_pf[DEVICES], coupling_on_pf[DEVICES], channel_v[DEVICES];
  real gate_k_off[DEVICES], gate_tau_off_ps[DEVICES], gate_k_on[DEVICES], gate_tau_on_ps[DEVICES];
  real edge_lead_ps[2][4][4][DEVICES], edge_tail_ps[2][4][4][DEVICES];
  real edge_start_ps[2][4][4][DEVICES], edge_end_ps[2][4][4][DEVICES];
  real delay_d0[2][4][4], delay_lsb[2][4][4], delay_q[2][4][4];
  real gate_edge_ps[2][4][4][DEVICES];
  real period_ps, tau_ns, ref_d0[2], ref_unit[2], ref_q[2];
  real xor_gain, xor_offset_v, sel_a_ps, sel_b_ps, threshold_v, offset_v, noise_v;
  integer seed;
  logic loaded = 1'b0;

  // Detector state
  real filtered = 0.0;
  real detector_v = 0.0;
  real last_edge = -1.0;

  // Cell state: PA pin, rail pins and gate deviations after the last transition
  real state_pa[2], state_rail[2][4], state_delta[2][DEVICES];
  int level_now[2] = '{-1, -1};

  // Samples of the transition being worked out, and of the one each cell plays
  real scratch[$], wave_a[$], wave_b[$], scratch_start;
  real wave_start[2], wave_shift[2], due_a, due_b;
  int changes_a = 0, changes_b = 0, played_a = 0, played_b = 0;

  // Last transition of each cell, for benches that print them
  real own_delay_ps[2], placed_delay_ps[2], settled_v[2];

  function automatic int find(input string name);
    find = -1;
    foreach (names[i]) begin
      if (names[i] == name) find = i;
    end
  endfunction

  function automatic real lookup(input string name);
    int index;
    index = find(name);
    if (index < 0) $fatal(1, "mode_ladder_model: no parameter slot for %s", name);
    lookup = values[index];
  endfunction

  function automatic void declare(input string name);
    names.push_back(name);
    values.push_back(0.0);
    given.push_back(1'b0);
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    clip = x < low ? low : (x > high ? high : x);
  endfunction

  // Abramowitz and Stegun 7.1.26, within 1.5e-7
  function automatic real erf(input real x);
    real t, y;
    t = 1.0 / (1.0 + 0.3275911 * magnitude(x));
    y = 1.0 - ((((1.061405429 * t - 1.453152027) * t + 1.421413741) * t - 0.284496736) * t
               + 0.254829592) * t * $exp(-x * x);
    erf = x < 0.0 ? -y : y;
  endfunction

  function automatic bit in_level(input int device, input int level);
    case (level)
      0: in_level = device == 4;
      1: in_level = device == 2 || device == 3;
      2: in_level = device == 1;
      3: in_level = device == 0;
      default: in_level = 1'b0;
    endcase
  endfunction

  function automatic real gate_on(input int device);
    gate_on = device_pmos[device] ? 0.0 : vdrv;
  endfunction

  function automatic real gate_off(input int device);
    gate_off = device_pmos[device] ? vdrv : 0.0;
  endfunction

  // Delay from the clock to the PA pin's 50% crossing, ps
  function automatic real transition_delay(input int which, input int from, input int to,
                                           input real code);
    transition_delay = delay_d0[which][from][to] + delay_lsb[which][from][to] * code
                     + delay_q[which][from][to] * code * code;
  endfunction

  // Device current into the PA pin. The source is the rail or the pin, whichever is
  // higher for a PMOS and lower for an NMOS, and the threshold rises with the source's
  // distance from the body (vdrv for a PMOS, ground for an NMOS). The overdrive is
  // smoothed through the threshold as soft ln(1 + exp(Vov / soft)), so the device turns
  // on from weak inversion. Saturation current drive Vov^alpha and saturation voltage
  // kappa Vov^gamma (after Sakurai and Newton, with a free exponent for the linear
  // region), with the parabola below saturation.
  task automatic device_current(input int device, input real gate, input real rail,
                                input real pa, output real current, output real overdrive,
                                output real saturation, output bit pa_is_drain);
    real source, vds, vsb, vov, smooth, isat, vdsat, x;
    if (device_pmos[device]) begin
      source = rail > pa ? rail : pa;
      vsb = vdrv - source;
      vov = source - gate - (threshold[device] + body[device] * vsb);
      pa_is_drain = pa < rail;
    end else begin
      source = rail < pa ? rail : pa;
      vsb = source;
      vov = gate - source - (threshold[device] + body[device] * vsb);
      pa_is_drain = pa > rail;
    end
    vds = magnitude(rail - pa);
    overdrive = vov;
    current = 0.0;
    saturation = 1.0;
    smooth = vov > 30.0 * smoothing[device] ? vov
           : smoothing[device] * $ln(1.0 + $exp(vov / smoothing[device]));
    if (smooth > 1.0e-9) begin
      isat = drive[device] * $pow(smooth, alpha[device]);
      vdsat = kappa[device] * $pow(smooth, gamma[device]);
      x = vds / vdsat;
      saturation = x < 1.0 ? x : 1.0;
      current = isat * (x < 1.0 ? x * (2.0 - x) : 1.0) * (1.0 + lambda[device] * vds);
      if (pa > rail) current = -current;
    end
  endtask

  // Share of the on state's channel coupling at one overdrive. The gate's coupling into
  // the channel turns on as a logistic of the overdrive with the current law's width,
  // placed so that a full swing at the pin's own rail couples the break charge the block
  // run measured: channel_v of swing at the on coupling.
  function automatic real channel(input int device, input real overdrive);
    real rail, on, shift;
    rail = rail_v[device_rail[device]];
    if (device_pmos[device])
      on = rail - gate_on(device) - (threshold[device] + body[device] * (vdrv - rail));
    else
      on = gate_on(device) - rail - (threshold[device] + body[device] * rail);
    shift = smoothing[device] * $ln($exp(channel_v[device] / smoothing[device]) - 1.0) - on;
    channel = 1.0 / (1.0 + $exp(-(overdrive + shift) / smoothing[device]));
  endfunction

  // Gate voltage of one device, t ps after the clock, without the PA pin's pull. A
  // moving gate crosses 10%, 50% and 90% of its swing at its fitted times, through an
  // error function with its own width on either side of 50%, and leaves its old rail
  // and approaches its new one exponentially, as an inverter output does, at the
  // rates that put 3% and 97% where they were fitted.
  task automatic gate_edge(input int which, input int from, input int to, input int device,
                           input real t, output real gate);
    real start, finish, middle, sigma, lead, tail, share;
    if (in_level(device, from) == in_level(device, to)) begin
      gate = in_level(device, to) ? gate_on(device) : gate_off(device);
    end else begin
      start = in_level(device, from) ? gate_on(device) : gate_off(device);
      finish = in_level(device, to) ? gate_on(device) : gate_off(device);
      middle = gate_edge_ps[which][from][to][device];
      lead = edge_lead_ps[which][from][to][device];
      tail = edge_tail_ps[which][from][to][device];
      // ln(10/3): 3% to 10% and 90% to 97% of the swing
      if (t < middle - lead) begin
        share = 0.1 * $exp((t - middle + lead) / edge_start_ps[which][from][to][device]
                           * 1.2039728);
      end else if (t > middle + tail) begin
        share = 1.0 - 0.1 * $exp(-(t - middle - tail) / edge_end_ps[which][from][to][device]
                                 * 1.2039728);
      end else begin
        sigma = (t < middle ? lead : tail) / 1.2815516;
        share = 0.5 * (1.0 + erf((t - middle) / (sigma * 1.4142136)));
      end
      gate = start + (finish - start) * share;
    end
  endtask

  // One transition of one cell from its present state, with the gate edges at their
  // fitted times. Leaves PA samples every SAMPLE_STEPS steps from scratch_start ps
  // after the clock edge in scratch, and the cell's state at the end.
  task automatic integrate(input int which, input int from, input int to);
    real t, finish, pa, dv_dt, gate[DEVICES], previous[DEVICES];
    real current, overdrive, saturation, conducting, share, coupling, k, tau;
    real total, injected, capacitance, rail_current[4], value;
    bit pa_is_drain;
    int steps;

    // From where the earliest moving gate is 0.1% into its swing to where the latest is
    // within 0.1% of its end, and SETTLE_PS on
    scratch_start = 1.0e30;
    finish = 0.0;
    for (int d = 0; d < DEVICES; d++) begin
      if (in_level(d, from) != in_level(d, to)) begin
        t = gate_edge_ps[which][from][to][d] - edge_lead_ps[which][from][to][d]
          - 4.0 * edge_start_ps[which][from][to][d];
        if (t < scratch_start) scratch_start = t;
        t = gate_edge_ps[which][from][to][d] + edge_tail_ps[which][from][to][d]
          + 4.0 * edge_end_ps[which][from][to][d];
        if (t > finish) finish = t;
      end
    end
    if (scratch_start > finish || scratch_start < 0.0) scratch_start = 0.0;
    finish = finish + SETTLE_PS;

    pa = state_pa[which];
    dv_dt = 0.0;
    for (int d = 0; d < DEVICES; d++) begin
      gate_edge(which, from, to, d, scratch_start, value);
      previous[d] = value + state_delta[which][d];
    end
    scratch.delete();
    scratch.push_back(pa);
    steps = 0;
    t = scratch_start;
    while (t < finish) begin
      t = t + STEP_PS;
      total = -pa / load_ohm;
      injected = 0.0;
      capacitance = (load_pf + pa_pf) * 1.0e-12;
      for (int r = 0; r < 4; r++) rail_current[r] = 0.0;
      for (int d = 0; d < DEVICES; d++) begin
        gate_edge(which, from, to, d, t, value);
        gate[d] = value + state_delta[which][d];
        device_current(d, gate[d], state_rail[which][device_rail[d]], pa, current, overdrive,
                       saturation, pa_is_drain);
        total = total + current;
        rail_current[device_rail[d]] += current;

        // gate coupling into the pin, the channel's share included while it conducts
        conducting = channel(d, overdrive);
        share = 1.0 - (1.0 - (pa_is_drain ? DRAIN_SATURATED : SOURCE_SATURATED)) * saturation;
        coupling = coupling_off_pf[d]
                 + (coupling_on_pf[d] - coupling_off_pf[d]) * conducting * share;
        capacitance = capacitance + (coupling - coupling_off_pf[d]) * 1.0e-12;
        injected = injected + coupling * (gate[d] - previous[d]) / STEP_PS;
        previous[d] = gate[d];

        // the pin pulls the gate through its coupling against the gate's driver
        k = gate_k_off[d] + (gate_k_on[d] - gate_k_off[d]) * conducting;
        tau = gate_tau_off_ps[d] + (gate_tau_on_ps[d] - gate_tau_off_ps[d]) * conducting;
        state_delta[which][d] += (-state_delta[which][d] / tau + k * dv_dt * 1.0e-12) * STEP_PS;
      end
      dv_dt = (total + injected) / capacitance;
      pa = pa + dv_dt * STEP_PS * 1.0e-12;
      for (int r = 0; r < 4; r++) begin
        state_rail[which][r] += ((rail_v[r] - state_rail[which][r]) / rail_ohm - rail_current[r])
                              / rail_pf * STEP_PS;
      end
      steps++;
      if (steps % SAMPLE_STEPS == 0) scratch.push_back(pa);
    end
    state_pa[which] = pa;
  endtask

  // Settled state of a cell at one level, from its rail
  task automatic settle(input int which, input int level);
    state_pa[which] = rail_v[level];
    for (int r = 0; r < 4; r++) state_rail[which][r] = rail_v[r];
    for (int d = 0; d < DEVICES; d++) state_delta[which][d] = 0.0;
    integrate(which, level, level);
  endtask

  // First crossing of level in the direction of the step, ps after the clock
  function automatic real crossing(input real level, input bit rising);
    real spacing;
    spacing = STEP_PS * SAMPLE_STEPS;
    crossing = -1.0;
    for (int i = 1; i < scratch.size(); i++) begin
      if (rising ? (scratch[i-1] < level && scratch[i] >= level)
                 : (scratch[i-1] > level && scratch[i] <= level)) begin
        crossing = scratch_start
                 + spacing * (i - 1 + (level - scratch[i-1]) / (scratch[i] - scratch[i-1]));
        break;
      end
    end
  endfunction

  function automatic string transition_name(input int from, input int to);
    transition_name = $sformatf("%0d%0d", from, to);
  endfunction

  // Every parameter the file must give
  function automatic void declare_all();
    string globals[10] = '{"vdrv", "rail_06_v", "rail_10_v", "rail_14_v", "rail_18_v",
                           "rail_ohm", "rail_pf", "load_ohm", "load_pf", "pa_pf"};
    string quantities[15] = '{"vt", "body", "drive", "alpha", "kappa", "lambda", "soft", "gamma",
                              "coupling_off_pf", "coupling_on_pf", "channel_v", "gate_k_off",
                              "gate_tau_off_ps", "gate_k_on", "gate_tau_on_ps"};
    string shapes[4] = '{"lead", "tail", "start", "end"};
    string detector[12] = '{"period_ps", "tau_ns", "xor_gain", "xor_offset_v", "sel_a_ps",
                            "sel_b_ps", "threshold_v", "offset_v", "noise_v", "seed",
                            "ref_rise_d0", "ref_fall_d0"};
    for (int i = 0; i < 10; i++) declare(globals[i]);
    for (int d = 0; d < DEVICES; d++) begin
      for (int i = 0; i < 15; i++) declare({device_names[d], "_", quantities[i]});
    end
    for (int c = 0; c < 2; c++) begin
      for (int from = 0; from < 4; from++) begin
        for (int to = 0; to < 4; to++) begin
          if (from == to) continue;
          declare({cell_names[c], "_", transition_name(from, to), "_d0"});
          declare({cell_names[c], "_", transition_name(from, to), "_lsb"});
          declare({cell_names[c], "_", transition_name(from, to), "_q"});
          for (int d = 0; d < DEVICES; d++) begin
            if (in_level(d, from) || in_level(d, to)) begin
              declare({cell_names[c], "_", transition_name(from, to), "_", gate_names[d], "_ps"});
              for (int k = 0; k < 4; k++)
                declare({cell_names[c], "_", transition_name(from, to), "_", gate_names[d], "_", shapes[k], "_ps"});
            end
          end
        end
      end
    end
    for (int i = 0; i < 12; i++) declare(detector[i]);
    declare("ref_rise_unit");
    declare("ref_rise_q");
    declare("ref_fall_unit");
    declare("ref_fall_q");
  endfunction

  // Parameter file
  initial begin : read_parameters
    string file, line, name, rest, missing, prefix, directions[2];
    real value;
    integer handle, fields, number, index;

    declare_all();
    directions[0] = "rise";
    directions[1] = "fall";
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
    foreach (names[i]) begin
      if (!given[i]) missing = {missing, " ", names[i]};
    end
    if (missing != "") begin
      $fatal(1, "mode_ladder_model: %s: missing parameter%s", file, missing);
    end

    // switching cells
    vdrv = lookup("vdrv");
    rail_v[0] = lookup("rail_06_v");
    rail_v[1] = lookup("rail_10_v");
    rail_v[2] = lookup("rail_14_v");
    rail_v[3] = lookup("rail_18_v");
    rail_ohm = lookup("rail_ohm");
    rail_pf = lookup("rail_pf");
    load_ohm = lookup("load_ohm");
    load_pf = lookup("load_pf");
    pa_pf = lookup("pa_pf");
    for (int d = 0; d < DEVICES; d++) begin
      threshold[d] = lookup({device_names[d], "_vt"});
      body[d] = lookup({device_names[d], "_body"});
      drive[d] = lookup({device_names[d], "_drive"});
      alpha[d] = lookup({device_names[d], "_alpha"});
      kappa[d] = lookup({device_names[d], "_kappa"});
      lambda[d] = lookup({device_names[d], "_lambda"});
      smoothing[d] = lookup({device_names[d], "_soft"});
      gamma[d] = lookup({device_names[d], "_gamma"});
      coupling_off_pf[d] = lookup({device_names[d], "_coupling_off_pf"});
      coupling_on_pf[d] = lookup({device_names[d], "_coupling_on_pf"});
      channel_v[d] = lookup({device_names[d], "_channel_v"});
      gate_k_off[d] = lookup({device_names[d], "_gate_k_off"});
      gate_tau_off_ps[d] = lookup({device_names[d], "_gate_tau_off_ps"});
      gate_k_on[d] = lookup({device_names[d], "_gate_k_on"});
      gate_tau_on_ps[d] = lookup({device_names[d], "_gate_tau_on_ps"});
      if (drive[d] <= 0.0 || alpha[d] <= 0.0 || kappa[d] <= 0.0 || smoothing[d] <= 0.0
          || gate_tau_off_ps[d] <= 0.0 || gate_tau_on_ps[d] <= 0.0) begin
        $fatal(1, "mode_ladder_model: %s: %s drive, alpha, kappa, soft and gate time constants must be positive",
               file, device_names[d]);
      end
    end
    for (int c = 0; c < 2; c++) begin
      for (int from = 0; from < 4; from++) begin
        for (int to = 0; to < 4; to++) begin
          if (from == to) continue;
          delay_d0[c][from][to] = lookup({cell_names[c], "_", transition_name(from, to), "_d0"});
          delay_lsb[c][from][to] = lookup({cell_names[c], "_", transition_name(from, to), "_lsb"});
          delay_q[c][from][to] = lookup({cell_names[c], "_", transition_name(from, to), "_q"});
          for (int d = 0; d < DEVICES; d++) begin
            if (in_level(d, from) || in_level(d, to)) begin
              prefix = {cell_names[c], "_", transition_name(from, to), "_", gate_names[d]};
              gate_edge_ps[c][from][to][d] = lookup({prefix, "_ps"});
              edge_lead_ps[c][from][to][d] = lookup({prefix, "_lead_ps"});
              edge_tail_ps[c][from][to][d] = lookup({prefix, "_tail_ps"});
              edge_start_ps[c][from][to][d] = lookup({prefix, "_start_ps"});
              edge_end_ps[c][from][to][d] = lookup({prefix, "_end_ps"});
              if (edge_lead_ps[c][from][to][d] <= 0.0 || edge_tail_ps[c][from][to][d] <= 0.0
                  || edge_start_ps[c][from][to][d] <= 0.0 || edge_end_ps[c][from][to][d] <= 0.0) begin
                $fatal(1, "mode_ladder_model: %s: %s edge times must be positive", file, prefix);
              end
            end
          end
        end
      end
    end
    if (rail_ohm <= 0.0 || rail_pf <= 0.0 || load_ohm <= 0.0 || load_pf + pa_pf <= 0.0) begin
      $fatal(1, "mode_ladder_model: %s: rail and load elements must be positive", file);
    end

    // detector
    period_ps = lookup("period_ps");
    tau_ns = lookup("tau_ns");
    for (int e = 0; e < 2; e++) begin
      ref_d0[e] = lookup({"ref_", directions[e], "_d0"});
      ref_unit[e] = lookup({"ref_", directions[e], "_unit"});
      ref_q[e] = lookup({"ref_", directions[e], "_q"});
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

  // Level changes. The waveform is integrated with the gate edges at their fitted
  // times and then placed so that its 50% crossing falls on the delay at the present
  // code, the delay that the detector and the skew rows read.
  task automatic transition(input int which, input int to, input real code);
    real old, last, middle, own;
    int from;
    from = level_now[which];
    level_now[which] = to;
    if (from < 0) begin
      settle(which, to);
      if (which == 0) pa_a = state_pa[0];
      else pa_b = state_pa[1];
      return;
    end
    if (from == to) return;

    old = state_pa[which];
    integrate(which, from, to);
    last = scratch[scratch.size() - 1];
    middle = (old + last) / 2.0;
    own = crossing(middle, last > old);
    if (own < 0.0) begin
      $fatal(1, "mode_ladder_model: cell %s %0d->%0d never crosses its 50%% level",
             cell_names[which], from, to);
    end
    own_delay_ps[which] = own;
    placed_delay_ps[which] = transition_delay(which, from, to, code);
    settled_v[which] = last;
    if ($test$plusargs("transitions")) begin
      $display("mode_ladder_model: cell %s %0d->%0d at %0.3f ns: 50%% at %0.1f ps from the gate edges, placed at %0.1f ps, settles at %0.4f V",
               cell_names[which], from, to, $realtime, own, placed_delay_ps[which], last);
    end
    if (which == 0) wave_a = scratch;
    else wave_b = scratch;
    wave_start[which] = $realtime + scratch_start / 1000.0;
    wave_shift[which] = placed_delay_ps[which] - own;
    if (which == 0) changes_a++;
    else changes_b++;
  endtask

  // Play the samples back in time; a later level change takes over
  initial forever begin : play_a
    wait (changes_a != played_a);
    played_a = changes_a;
    for (int i = 0; i < wave_a.size(); i++) begin
      due_a = wave_start[0] + (STEP_PS * SAMPLE_STEPS * i + wave_shift[0]) / 1000.0;
      if (due_a > $realtime) #(due_a - $realtime);
      if (changes_a != played_a) break;
      pa_a = wave_a[i];
    end
  end

  initial forever begin : play_b
    wait (changes_b != played_b);
    played_b = changes_b;
    for (int i = 0; i < wave_b.size(); i++) begin
      due_b = wave_start[1] + (STEP_PS * SAMPLE_STEPS * i + wave_shift[1]) / 1000.0;
      if (due_b > $realtime) #(due_b - $realtime);
      if (changes_b != played_b) break;
      pa_b = wave_b[i];
    end
  end

  always @(posedge clk) begin : levels
    if (loaded) begin
      if (^level_a !== 1'bx) begin
        if (^bank_a === 1'bx && level_now[0] >= 0 && int'(level_a) != level_now[0])
          $fatal(1, "mode_ladder_model: cell a changes level with an unknown code");
        transition(0, int'(level_a), real'(bank_a));
      end
      if (^level_b !== 1'bx) begin
        if (^bank_b === 1'bx && level_now[1] >= 0 && int'(level_b) != level_now[1])
          $fatal(1, "mode_ladder_model: cell b changes level with an unknown code");
        transition(1, int'(level_b), real'(bank_b));
      end
    end
  end

  // Detector: the selected cell's 0->3 and 3->0 delays against the reference leg, the
  // XOR average and the RC filter, one update per clock
  function automatic real ref_delay(input int edge_index, input real units);
    ref_delay = ref_d0[edge_index] + ref_unit[edge_index] * units
              + ref_q[edge_index] * units * units;
  endfunction

  function automatic real sliced_delay(input int which, input int edge_index, input real code);
    sliced_delay = (edge_index == 0 ? transition_delay(which, 0, 3, code)
                                    : transition_delay(which, 3, 0, code))
                 + (which == 0 ? sel_a_ps : sel_b_ps);
  endfunction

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
      rise = ref_delay(0, real'(centre)) - sliced_delay(selected, 0, real'(code));
      fall = ref_delay(1, real'(centre)) - sliced_delay(selected, 1, real'(code));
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
