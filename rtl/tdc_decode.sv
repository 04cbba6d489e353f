// TDC decode
`timescale 1ps/1ps

module tdc_decode (
  input  logic [7:0]        t,
  input  logic [2:0]        setpoint,
  output logic [3:0]        k,
  output logic signed [4:0] r2,
  output logic              in_window
);

  // Count ones rather than find the edge so that a bubble costs at most its own size.
  always_comb begin
    k = '0;
    for (int i = 0; i < 8; i++)
      k = k + 4'(t[i]);
  end

  // Centre on the boundary between codes setpoint - 1 and setpoint
  assign r2 = $signed({k, 1'b0} - {1'b0, setpoint, 1'b0} + 5'd1);

  assign in_window = (k == {1'b0, setpoint}) || (k + 4'd1 == {1'b0, setpoint});

endmodule
