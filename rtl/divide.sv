// Sequential divider
`timescale 1ps/1ps

module divide #(
  parameter int NUM = 28,
  parameter int DEN = 18,
  parameter int STEP_BITS = 4
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           go,
  input  logic [NUM-1:0] numerator,
  input  logic [DEN-1:0] denominator,
  output logic           done,
  output logic [NUM-1:0] quotient
);

  localparam int STEPS = NUM / STEP_BITS;
  localparam int COUNT = $clog2(STEPS + 1);

  logic [DEN:0]     remainder;
  logic [NUM-1:0]   dividend;
  logic [DEN-1:0]   divisor;
  logic [COUNT-1:0] remaining;
  logic             busy;
  logic [DEN:0]     remainder_next;
  logic [NUM-1:0]   dividend_next;
  logic [NUM-1:0]   quotient_next;

  // Restoring division, STEP_BITS quotient bits a cycle
  always_comb begin
    logic [DEN:0] shifted;
    logic [DEN:0] trial;
    remainder_next = remainder;
    dividend_next  = dividend;
    quotient_next  = quotient;
    for (int i = 0; i < STEP_BITS; i++) begin
      shifted = (remainder_next << 1) | (DEN + 1)'(dividend_next >> (NUM - 1));
      trial   = shifted - (DEN + 1)'(divisor);
      if (trial >> DEN) begin
        remainder_next = shifted;
        quotient_next  = quotient_next << 1;
      end else begin
        remainder_next = trial;
        quotient_next  = (quotient_next << 1) | NUM'(1);
      end
      dividend_next = dividend_next << 1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      dividend  <= '0;
      divisor   <= '0;
      quotient  <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (go) begin
        remainder <= '0;
        dividend  <= numerator;
        divisor   <= denominator;
        quotient  <= '0;
        remaining <= COUNT'(STEPS);
        busy      <= 1'b1;
      end else if (busy) begin
        remainder <= remainder_next;
        dividend  <= dividend_next;
        quotient  <= quotient_next;
        remaining <= remaining - 1'b1;
        if (remaining == COUNT'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
