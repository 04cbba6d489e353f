// Frequency tracking loop filter
`timescale 1ps/1ps

module ftl #(
  parameter int FRAC = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              gains_load,
  input  logic              enable,
  input  logic [6:0]        preset,
  input  logic [3:0]        k,
  input  logic [2:0]        setpoint,
  input  logic [4:0]        ki_mantissa,
  input  logic [3:0]        ki_shift,
  input  logic [7:0]        kp,
  output logic [6:0]        f,
  output logic [6+FRAC:0]   integrator
);

  localparam int WIDTH    = 7 + FRAC;
  localparam int SUM      = WIDTH + 5;
  localparam int READINGS = 9;
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;

  logic [4:0]            ki_mantissa_held;
  logic [3:0]            ki_shift_held;
  logic [7:0]            kp_held;
  logic [2:0]            setpoint_held;
  logic [3:0]            selected;
  logic [WIDTH-1:0]      integrator_next [READINGS];
  logic [6:0]            f_next [READINGS];

  // Hold the gains and the set-point while the loop runs. They load only at edges that leave
  // two more load cycles ahead, so every product has two cycles to settle (the SDC's multicycle
  // path from these flops) and never changes in TRACK or LOCKED.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ki_mantissa_held <= 5'd21;
      ki_shift_held    <= 4'd6;
      kp_held          <= 8'd0;
      setpoint_held    <= 3'd2;
    end else if (gains_load) begin
      ki_mantissa_held <= ki_mantissa;
      ki_shift_held    <= ki_shift;
      kp_held          <= kp;
      setpoint_held    <= setpoint;
    end

  // Work out the next state for each count of ones the TDC can give. The falling-edge capture
  // then only has to count ones and select one of nine, inside its half period.
  for (genvar ones = 0; ones < READINGS; ones++) begin : candidate
    logic signed [4:0]     reading;
    logic signed [10:0]    ki_product;
    logic signed [12:0]    kp_product;
    logic signed [SUM-1:0] integral_step;
    logic signed [SUM-1:0] proportional;
    logic signed [SUM-1:0] integral_sum;
    logic signed [SUM-1:0] code_sum;

    // Centre the count on the set-point boundary, in half codes
    assign reading = $signed(5'(2 * ones + 1) - {1'b0, setpoint_held, 1'b0});

    // Scale the reading into accumulator units
    assign ki_product    = $signed({1'b0, ki_mantissa_held}) * reading;
    assign kp_product    = $signed({1'b0, kp_held}) * reading;
    assign integral_step = SUM'(ki_product) <<< (FRAC - 1 - ki_shift_held);
    assign proportional  = SUM'(kp_product) <<< (FRAC - 5);

    // Subtract, because a slow ring (reading > 0) needs a lower fine code
    assign integral_sum = $signed({5'b0, integrator}) - integral_step;

    // Saturate the accumulator
    assign integrator_next[ones] = integral_sum < 0 ? '0 :
                                   integral_sum > $signed({5'b0, FULL_SCALE}) ? FULL_SCALE :
                                   integral_sum[WIDTH-1:0];

    // Round and clamp the code
    assign code_sum = $signed({5'b0, integrator_next[ones]}) - proportional +
                      (SUM'(1) <<< (FRAC - 1));

    assign f_next[ones] = code_sum < 0 ? '0 :
                          (code_sum >>> FRAC) > 127 ? 7'd127 :
                          code_sum[FRAC+6:FRAC];
  end

  // Select by the count, which is at most 8
  assign selected = k[3] ? 4'd8 : {1'b0, k[2:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= WIDTH'(64) << FRAC;
      f          <= 7'd64;
    end else if (load) begin
      integrator <= WIDTH'(preset) << FRAC;
      f          <= preset;
    end else if (enable) begin
      integrator <= integrator_next[selected];
      f          <= f_next[selected];
    end

endmodule
