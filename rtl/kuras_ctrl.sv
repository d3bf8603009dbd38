// Autoranging controller of the KURAS potentiostat. Every ADC strobe is judged against the
// thresholds of the present range: two samples in a row at or above UP step the range up, two
// below DOWN step it down, one range at a time along the Gray sequence. After reset and after
// every change the first strobe is dropped, and then the destination range's blanking count of
// strobes runs out before a word is flagged valid or another decision is taken.

module kuras_ctrl #(
    // x1000 (10) avoids a 500-fold over-range in x1 at reset; x1 (00) suits a chip that starts
    // at low current. No other range has a start-up count.
    parameter logic [1:0] RESET_RANGE = 2'b10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] adc_code,
    input  logic        adc_valid,
    output logic [1:0]  rng,
    output logic [21:0] current,
    output logic        valid,
    output logic        overrange
);

  `include "kuras_ctrl_blanking.svh"

  // range codes, Gray
  localparam logic [1:0] X1 = 2'b00;
  localparam logic [1:0] X10 = 2'b01;
  localparam logic [1:0] X100 = 2'b11;
  localparam logic [1:0] X1000 = 2'b10;

  // thresholds in ADC codes
  localparam logic [11:0] UP = 12'd3891;
  localparam logic [11:0] DOWN = 12'd328;
  localparam logic [11:0] FLOOR = 12'd41;
  localparam logic [11:0] TOP = 12'd4095;
  localparam logic [1:0] PERSIST = 2'd2;
  localparam logic [15:0] RESET_BLANK = RESET_RANGE == X1 ? BLANK_STARTUP_X1 : BLANK_STARTUP_X1000;

  function automatic logic [1:0] range_up(input logic [1:0] range);
    case (range)
      X1: range_up = X10;
      X10: range_up = X100;
      default: range_up = X1000;
    endcase
  endfunction

  function automatic logic [1:0] range_down(input logic [1:0] range);
    case (range)
      X1000: range_down = X100;
      X100: range_down = X10;
      default: range_down = X1;
    endcase
  endfunction

  function automatic logic [15:0] blanking(input logic [1:0] range);
    case (range)
      X1: blanking = BLANK_X1;
      X10: blanking = BLANK_X10;
      X100: blanking = BLANK_X100;
      default: blanking = BLANK_X1000;
    endcase
  endfunction

  logic        drop;
  logic [15:0] blank;
  logic [1:0]  above;
  logic [1:0]  below;

  // judgement of the present sample
  logic        want_up;
  logic        want_down;
  logic        in_window;
  logic [21:0] scaled;
  logic [1:0]  next_range;

  assign want_up = adc_code >= UP && rng != X1000;
  assign want_down = adc_code < DOWN && rng != X1;
  assign in_window = adc_code != TOP && adc_code >= (rng == X1 ? FLOOR : DOWN);
  assign next_range = want_up ? range_up(rng) : range_down(rng);

  // code times the ratio as shifts and adds (10 = 8 + 2, 100 = 64 + 32 + 4, 1000 = 1024 - 16 - 8)
  logic [21:0] code;
  assign code = {10'd0, adc_code};

  always_comb begin
    case (rng)
      X1: scaled = code;
      X10: scaled = (code << 3) + (code << 1);
      X100: scaled = (code << 6) + (code << 5) + (code << 2);
      default: scaled = (code << 10) - (code << 4) - (code << 3);
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rng <= RESET_RANGE;
      drop <= 1'b1;
      blank <= RESET_BLANK;
      above <= 2'd0;
      below <= 2'd0;
      current <= 22'd0;
      valid <= 1'b0;
      overrange <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (adc_valid) begin
        if (drop) begin
          drop <= 1'b0;
        end else if (blank != 16'd0) begin
          blank <= blank - 16'd1;
        end else begin
          // word
          if (in_window) begin
            current <= scaled;
            valid <= 1'b1;
          end
          overrange <= rng == X1000 && adc_code == TOP;

          // range decision
          above <= want_up ? above + 2'd1 : 2'd0;
          below <= want_down ? below + 2'd1 : 2'd0;
          if ((want_up && above == PERSIST - 2'd1) || (want_down && below == PERSIST - 2'd1)) begin
            rng <= next_range;
            drop <= 1'b1;
            blank <= blanking(next_range);
            above <= 2'd0;
            below <= 2'd0;
            overrange <= 1'b0;
          end
        end
      end
    end
  end

endmodule
