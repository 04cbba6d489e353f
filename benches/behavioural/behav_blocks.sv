// Behavioural pulse_gen, tdc, divider and retime for loop bring-up
`timescale 1ps/1ps

module behav_blocks #(
  parameter real PULSE_DELAY = 30.0,
  parameter real PULSE_WIDTH = 45.0,
  parameter real SETPOINT = 3.5,
  parameter real LSB = 4.0,
  parameter real REF_PERIOD = 4000.0
) (
  input  logic ref_clk,
  input  logic inj_en,
  input  logic div_rst,
  input  logic [4:0] n,
  input  logic p1,
  input  logic p2,
  input  logic p4,
  input  logic p5,
  input  logic tdc_window,
  input  logic start,
  output logic pulse,
  output logic pulse_copy,
  output logic [7:0] t,
  output logic win,
  output logic [3:0] q
);
  logic enabled = 1'b0;
  logic held = 1'b1;
  logic dout = 1'b0;
  integer count = 0;
  real pulse_time = 0.0;
  real p5_time = 0.0;
  real stage = 25.0;
  real last_p1_fall = 0.0;
  integer code;

  initial begin
    pulse = 1'b0;
    pulse_copy = 1'b0;
    t = 8'd0;
    win = 1'b0;
    q = 4'd0;
  end

  // retime the enable on the reference falling edge
  always @(negedge ref_clk) enabled <= inj_en;

  // make the pulse from the reference rising edge
  always @(posedge ref_clk) begin
    pulse_copy <= #(PULSE_DELAY) 1'b1;
    if (enabled) begin
      pulse <= #(PULSE_DELAY) 1'b1;
      pulse <= #(PULSE_DELAY + PULSE_WIDTH) 1'b0;
    end
    if (!div_rst) held <= #(PULSE_DELAY) 1'b0;
    else held <= 1'b1;
  end

  always @(negedge ref_clk) pulse_copy <= #(PULSE_DELAY) 1'b0;

  // time the start edge of the TDC
  always @(posedge start) pulse_time = $realtime;

  // track the stage delay from free-running p5 to p1 edges
  always @(posedge p5) p5_time = $realtime;
  always @(negedge p1) begin
    if ($realtime - p5_time < 60.0 && $realtime - pulse_time > 100.0) stage = $realtime - p5_time;
  end

  // measure e at the windowed stop edge, which comes just before this cycle's start edge
  always @(posedge p5) begin
    if (tdc_window) begin
      code = $floor(($realtime + stage - pulse_time - REF_PERIOD - SETPOINT) / LSB) + 4;
      if (code < 0) code = 0;
      if (code > 8) code = 8;
      t <= #5 (8'hff >> (8 - code)) & 8'hff;
      if (code == 0) t <= #5 8'h00;
    end
  end

  // count p4 edges from the injected edge
  always @(posedge p4) begin
    if (held) begin
      count = 0;
      dout <= 1'b0;
    end else begin
      count = count + 1;
      dout <= (count % n) == 0;
    end
    q <= count[3:0];
  end

  // open the window on p2 falling edges
  always @(negedge p2) win <= dout;
endmodule
