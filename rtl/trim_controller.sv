`timescale 1ns / 1ps

// The trim controller runs trim_search on a clock that the kit's clock gate
// passes only while test is high, and holds every register in reset while test
// is low, which is also its power-up reset. The banks follow the static trim
// pins outside test mode and the search inside it. A rising edge of start
// begins a search and an edge while one runs is ignored. Dropping test abandons
// the search and returns code_a and code_b to 8 and done and clipped to 0, so
// the codes are read before test falls.
module trim_controller (
`ifdef USE_POWER_PINS
    inout  wire        vdd,
    inout  wire        vss,
`endif
    input  logic       clk,
    input  logic       test,
    input  logic       start,
    input  logic [3:0] trim_a,
    input  logic [3:0] trim_b,
    output logic [3:0] code_a,
    output logic [3:0] code_b,
    output logic       done,
    output logic       clipped,
    output logic       sel,
    output logic       strobe,
    output logic [7:0] centre,
    output logic [3:0] bank_a,
    output logic [3:0] bank_b,
    input  logic       cmp
);

  // Clock gate
  logic gated_clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
`ifdef USE_POWER_PINS
      .VPWR(vdd),
      .VGND(vss),
      .VPB (vdd),
      .VNB (vss),
`endif
      .CLK (clk),
      .GATE(test),
      .GCLK(gated_clock)
  );

  // Reset release
  // Asserted at once when test falls and released on the second gated edge
  // after it rises. A rise of test close to a clock edge can leave the first
  // stage metastable, but the second stage still holds a known 0 then.
  logic [1:0] release_stages;
  logic rst_n;

  always_ff @(posedge gated_clock or negedge test) begin
    if (!test) begin
      release_stages <= 2'b00;
    end else begin
      release_stages <= {release_stages[0], 1'b1};
    end
  end

  assign rst_n = release_stages[1];

  // Start edge
  logic [2:0] start_stages;
  logic start_edge;
  logic running;
  logic search_done;
  logic launch;

  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n) begin
      start_stages <= 3'b000;
    end else begin
      start_stages <= {start_stages[1:0], start};
    end
  end

  assign start_edge = start_stages[1] && !start_stages[2];
  assign launch = start_edge && (!running || search_done);

  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
    end else if (launch) begin
      running <= 1'b1;
    end else if (search_done) begin
      running <= 1'b0;
    end
  end

  // Search
  logic [3:0] search_bank_a;
  logic [3:0] search_bank_b;
  logic search_clipped;

  trim_search search (
      .clk    (gated_clock),
      .rst_n  (rst_n),
      .start  (launch),
      .cmp    (cmp),
      .sel    (sel),
      .strobe (strobe),
      .centre (centre),
      .bank_a (search_bank_a),
      .bank_b (search_bank_b),
      .done   (search_done),
      .clipped(search_clipped)
  );

  // Banks and readout
  assign bank_a = test ? search_bank_a : trim_a;
  assign bank_b = test ? search_bank_b : trim_b;
  assign code_a = search_bank_a;
  assign code_b = search_bank_b;
  assign done = search_done;
  assign clipped = search_clipped;

endmodule
