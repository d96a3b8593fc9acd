`timescale 1ns / 1ps

// Successive-approximation trim search for switching cells a and b. A coarse
// pass moves the reference onto cell a at mid code, then cell a, a fine
// re-centre of the reference on cell a and finally cell b are searched MSB
// first. The fine re-centre resolves a quarter of a centre unit by dithering
// the centre's last bit over the toggle periods, and cell b is searched half
// an LSB later, so that cell b rounds to the code nearest cell a. Every trial
// waits for the detector filter to settle, then strobes the comparator on
// every second clock and keeps the majority: three strobes in the coarse
// pass and on cell a, FINE_STROBES in the two phases that set the rounding.
module trim_search #(
    // Reference shift after the re-centre, in eighths of a centre unit: half
    // a cell LSB (2 units) plus half of the re-centre's quarter-unit step,
    // because the re-centre keeps the last position that is still early.
    parameter int SHIFT_EIGHTHS = 17,
    // One cell LSB in centre units. The coarse pass also keeps the last early
    // centre, so the reference is moved one LSB later to bring cell a back to
    // its mid code instead of one code below it.
    parameter int COARSE_SHIFT = 4,
    parameter int FINE_STROBES = 127,
    // Clocks in each dither slot: two, one toggle period, so every slot holds
    // one rising and one falling edge.
    parameter int DWELL = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       sel,
    output logic       strobe,
    output logic [7:0] centre,
    output logic [3:0] bank_a,
    output logic [3:0] bank_b,
    output logic       done,
    output logic       clipped
);

  localparam int SETTLE = 512;
  localparam int COARSE_STROBES = 3;
  localparam logic [10:0] FIRST_STROBE = 11'(SETTLE - 1);
  localparam logic [10:0] MIDDLE = 11'(1024);
  localparam logic [11:0] TOP = 12'(255 * 8);

  typedef enum logic [2:0] {
    IDLE,
    COARSE,
    CELL_A,
    RECENTRE,
    CELL_B
  } phase_t;

  phase_t phase;
  logic [3:0] position;
  logic [10:0] count;
  logic [7:0] votes;

  // The reference position in eighths of a centre unit; centre carries its
  // integer part and dithers the last bit with the fraction
  logic [10:0] level;

  // Strobe schedule. A trial lasts SETTLE + 2 * strobes clocks, an even
  // number, so every strobe falls on the same phase of the toggle.
  logic fine;
  logic [10:0] strobes;
  logic [10:0] since_first;
  logic take;
  logic decide;
  logic majority;

  assign fine = phase == RECENTRE || phase == CELL_B;
  assign strobes = fine ? 11'(FINE_STROBES) : 11'(COARSE_STROBES);
  assign since_first = count - FIRST_STROBE;
  assign take = count >= FIRST_STROBE && since_first < 2 * strobes && !since_first[0];
  assign decide = count == FIRST_STROBE + 2 * strobes;
  assign majority = {3'b000, votes} > strobes / 2;

  // A high cmp means the selected cell is early, so a cell search keeps its
  // trial bit and a reference search drops it
  logic keep;
  logic last_bit;
  logic cell_phase;

  assign cell_phase = phase == CELL_A || phase == CELL_B;
  assign keep = cell_phase ? majority : !majority;
  always_comb begin
    case (phase)
      COARSE:   last_bit = position == 4'd5;
      RECENTRE: last_bit = position == 4'd1;
      default:  last_bit = position == 4'd0;
    endcase
  end

  // Trial register update
  logic [10:0] current;
  logic [10:0] decided;
  logic [10:0] advanced;
  logic [11:0] coarse_shifted;
  logic [11:0] shifted;

  always_comb begin
    case (phase)
      CELL_A:  current = {7'd0, bank_a};
      CELL_B:  current = {7'd0, bank_b};
      default: current = level;
    endcase
    decided = current;
    decided[position] = keep;
    advanced = decided;
    if (!last_bit) begin
      advanced[position-4'd1] = 1'b1;
    end
    coarse_shifted = {1'b0, decided} + 12'(COARSE_SHIFT * 8);
    shifted = {1'b0, decided} + 12'(SHIFT_EIGHTHS);
  end

  // Clip flags at the end of each phase
  logic coarse_clip;
  logic bank_clip;
  logic centre_clip;

  assign coarse_clip = decided[10:5] == 6'd0 || decided[10:5] == 6'h3f;
  assign bank_clip = decided[3:0] == 4'd0 || decided[3:0] == 4'hf;
  assign centre_clip = decided == 11'd0 || shifted > TOP;

  // Dither: the fraction of eight slots that carry one more centre unit
  localparam int DWELL_BITS = $clog2(DWELL + 1);
  localparam logic [DWELL_BITS-1:0] DWELL_LAST = DWELL_BITS'(DWELL - 1);
  logic [2:0] slot;
  logic [DWELL_BITS-1:0] dwell;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= 3'd0;
      dwell <= '0;
      centre <= 8'd128;
    end else begin
      if (dwell == DWELL_LAST) begin
        dwell <= '0;
        slot <= slot + 3'd1;
      end else begin
        dwell <= dwell + 1'b1;
      end
      if (phase == IDLE || (phase == CELL_B && decide && last_bit) || level[10:3] == 8'hff) begin
        centre <= level[10:3];
      end else begin
        centre <= level[10:3] + {7'd0, level[2:0] > slot};
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      position <= 4'd0;
      count <= 11'd0;
      votes <= 8'd0;
      sel <= 1'b0;
      strobe <= 1'b0;
      level <= MIDDLE;
      bank_a <= 4'd8;
      bank_b <= 4'd8;
      done <= 1'b0;
      clipped <= 1'b0;
    end else if (start) begin
      phase <= COARSE;
      position <= 4'd10;
      count <= 11'd0;
      votes <= 8'd0;
      sel <= 1'b0;
      strobe <= 1'b0;
      level <= MIDDLE;
      bank_a <= 4'd8;
      bank_b <= 4'd8;
      done <= 1'b0;
      clipped <= 1'b0;
    end else if (phase != IDLE) begin
      strobe <= take;
      count <= count + 11'd1;

      if (strobe) begin
        votes <= votes + {7'd0, cmp};
      end

      if (decide) begin
        count <= 11'd0;
        votes <= 8'd0;
        position <= position - 4'd1;

        case (phase)
          COARSE: begin
            if (last_bit) begin
              level <= coarse_shifted > TOP ? TOP[10:0] : coarse_shifted[10:0];
              clipped <= clipped || coarse_clip;
              phase <= CELL_A;
              position <= 4'd3;
            end else begin
              level <= advanced;
            end
          end

          CELL_A: begin
            if (last_bit) begin
              bank_a <= decided[3:0];
              clipped <= clipped || bank_clip;
              level <= MIDDLE;
              phase <= RECENTRE;
              position <= 4'd10;
            end else begin
              bank_a <= advanced[3:0];
            end
          end

          RECENTRE: begin
            if (last_bit) begin
              level <= shifted > TOP ? TOP[10:0] : shifted[10:0];
              clipped <= clipped || centre_clip;
              sel <= 1'b1;
              phase <= CELL_B;
              position <= 4'd3;
            end else begin
              level <= advanced;
            end
          end

          CELL_B: begin
            if (last_bit) begin
              bank_b <= decided[3:0];
              clipped <= clipped || bank_clip;
              done <= 1'b1;
              phase <= IDLE;
            end else begin
              bank_b <= advanced[3:0];
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
