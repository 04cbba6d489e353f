// Frequency tracking loop filter
`timescale 1ps/1ps

module ftl #(
  parameter int FRAC = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              enable,
  input  logic [6:0]        preset,
  input  logic signed [4:0] r2,
  input  logic [4:0]        ki_mantissa,
  input  logic [3:0]        ki_shift,
  input  logic [7:0]        kp,
  output logic [6:0]        f,
  output logic [6+FRAC:0]   integrator
);

  localparam int WIDTH = 7 + FRAC;
  localparam int SUM   = WIDTH + 5;
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;

  logic signed [4:0]     reading;
  logic                  step;
  logic signed [10:0]    ki_product;
  logic signed [12:0]    kp_product;
  logic signed [SUM-1:0] integral_step;
  logic signed [SUM-1:0] proportional;
  logic signed [SUM-1:0] integral_sum;
  logic signed [SUM-1:0] code_sum;
  logic [WIDTH-1:0]      integrator_next;
  logic [6:0]            f_next;

  // Scale the reading into accumulator units
  assign ki_product    = $signed({1'b0, ki_mantissa}) * reading;
  assign kp_product    = $signed({1'b0, kp}) * reading;
  assign integral_step = SUM'(ki_product) <<< (FRAC - 1 - ki_shift);
  assign proportional  = SUM'(kp_product) <<< (FRAC - 5);

  // Subtract, because a slow ring (r2 > 0) needs a lower fine code
  assign integral_sum = $signed({5'b0, integrator}) - integral_step;

  // Saturate the accumulator
  assign integrator_next = integral_sum < 0 ? '0 :
                           integral_sum > $signed({5'b0, FULL_SCALE}) ? FULL_SCALE :
                           integral_sum[WIDTH-1:0];

  // Round and clamp the code
  assign code_sum = $signed({5'b0, integrator_next}) - proportional + (SUM'(1) <<< (FRAC - 1));

  assign f_next = code_sum < 0 ? '0 :
                  (code_sum >>> FRAC) > 127 ? 7'd127 :
                  code_sum[FRAC+6:FRAC];

  // Register the reading first. It is captured on the falling edge, and the filter would not
  // close in the half period that follows at the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reading <= '0;
      step    <= 1'b0;
    end else begin
      reading <= r2;
      step    <= enable && !load;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= WIDTH'(64) << FRAC;
      f          <= 7'd64;
    end else if (load) begin
      integrator <= WIDTH'(preset) << FRAC;
      f          <= preset;
    end else if (step) begin
      integrator <= integrator_next;
      f          <= f_next;
    end

endmodule
