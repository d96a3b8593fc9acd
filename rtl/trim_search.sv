`timescale 1ns / 1ps

// Successive-approximation trim search for switching cells a and b. A coarse
// pass moves the reference onto cell a at mid code, then cell a, a fine
// re-centre of the reference and finally cell b are searched MSB first.
// Every trial waits for the detector filter to settle, strobes the comparator
// three times on alternate clocks and keeps the majority, reading cmp on the
// clock after each strobe.
module trim_search #(
    // Half a cell LSB in reference units. The re-centre result is moved this
    // much later so that the cell b search rounds to the nearest code, because
    // a cell search on its own keeps the last code that is still early.
    parameter int CENTRE_SHIFT = 2,
  // One cell LSB in reference units. The coarse pass also keeps the last early
  // centre, so the reference is moved one LSB later to bring cell a back to
  // its mid code instead of one code below it.
  parameter int COARSE_SHIFT = 4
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
  localparam logic [9:0] FIRST_STROBE = 10'(SETTLE - 1);
  localparam logic [9:0] SECOND_STROBE = 10'(SETTLE + 1);
  localparam logic [9:0] THIRD_STROBE = 10'(SETTLE + 3);
  // Decide one clock after the last sample. The trial then lasts 518 clocks,
  // an even number, so every strobe falls on the same phase of the toggle.
  localparam logic [9:0] LAST_CLOCK = 10'(SETTLE + 5);
  localparam logic [8:0] SHIFT = 9'(CENTRE_SHIFT);
  localparam logic [8:0] COARSE_STEP = 9'(COARSE_SHIFT);

  typedef enum logic [2:0] {
    IDLE,
    COARSE,
    CELL_A,
    RECENTRE,
    CELL_B
  } phase_t;

  phase_t phase;
  logic [2:0] bit_index;
  logic [9:0] count;
  logic [1:0] votes;

  // Vote and decision
  logic decide;
  logic majority;
  logic keep;
  logic last_bit;

  assign decide = count == LAST_CLOCK;
  assign majority = votes[1];

  // A high cmp means the selected cell is early, so a cell search keeps its
  // trial bit and a reference search drops it
  assign keep = (phase == CELL_A || phase == CELL_B) ? majority : !majority;
  assign last_bit = (phase == COARSE) ? bit_index == 3'd2 : bit_index == 3'd0;

  // Trial register update
  logic [7:0] current;
  logic [7:0] decided;
  logic [7:0] advanced;
  logic [8:0] shifted;
  logic [8:0] coarse_shifted;

  always_comb begin
    case (phase)
      CELL_A:  current = {4'b0000, bank_a};
      CELL_B:  current = {4'b0000, bank_b};
      default: current = centre;
    endcase
    decided = current;
    decided[bit_index] = keep;
    advanced = decided;
    if (!last_bit) begin
      advanced[bit_index-3'd1] = 1'b1;
    end
    shifted = {1'b0, decided} + SHIFT;
    coarse_shifted = {1'b0, decided} + COARSE_STEP;
  end

  // Clip flags at the end of each phase
  logic coarse_clip;
  logic bank_clip;
  logic centre_clip;

  assign coarse_clip = decided[7:2] == 6'd0 || decided[7:2] == 6'h3f;
  assign bank_clip = decided[3:0] == 4'd0 || decided[3:0] == 4'hf;
  assign centre_clip = decided == 8'd0 || shifted >= 9'd255;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      bit_index <= 3'd0;
      count <= 10'd0;
      votes <= 2'd0;
      sel <= 1'b0;
      strobe <= 1'b0;
      centre <= 8'd128;
      bank_a <= 4'd8;
      bank_b <= 4'd8;
      done <= 1'b0;
      clipped <= 1'b0;
    end else if (start) begin
      phase <= COARSE;
      bit_index <= 3'd7;
      count <= 10'd0;
      votes <= 2'd0;
      sel <= 1'b0;
      strobe <= 1'b0;
      centre <= 8'd128;
      bank_a <= 4'd8;
      bank_b <= 4'd8;
      done <= 1'b0;
      clipped <= 1'b0;
    end else if (phase != IDLE) begin
      strobe <= count == FIRST_STROBE || count == SECOND_STROBE || count == THIRD_STROBE;
      count <= count + 10'd1;

      if (strobe) begin
        votes <= votes + {1'b0, cmp};
      end

      if (decide) begin
        count <= 10'd0;
        votes <= 2'd0;
        bit_index <= bit_index - 3'd1;

        case (phase)
          COARSE: begin
            if (last_bit) begin
              centre <= coarse_shifted[8] ? 8'd255 : coarse_shifted[7:0];
              clipped <= clipped || coarse_clip;
              phase <= CELL_A;
              bit_index <= 3'd3;
            end else begin
              centre <= advanced;
            end
          end

          CELL_A: begin
            if (last_bit) begin
              bank_a <= decided[3:0];
              clipped <= clipped || bank_clip;
              centre <= 8'd128;
              phase <= RECENTRE;
              bit_index <= 3'd7;
            end else begin
              bank_a <= advanced[3:0];
            end
          end

          RECENTRE: begin
            if (last_bit) begin
              centre <= shifted[8] ? 8'd255 : shifted[7:0];
              clipped <= clipped || centre_clip;
              sel <= 1'b1;
              phase <= CELL_B;
              bit_index <= 3'd3;
            end else begin
              centre <= advanced;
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
