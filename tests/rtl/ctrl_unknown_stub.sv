// ctrl with five unknown output bits
`timescale 1ps/1ps

module ctrl (
  input  logic        clk,
  input  logic        clk_cnt,
  input  logic        rst_n,
  input  logic [7:0]  t,
  input  logic [3:0]  q,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [5:0]  c,
  output logic [6:0]  f,
  output logic [4:0]  n,
  output logic        cal16,
  output logic        ce,
  output logic        inj_en,
  output logic        div_rst,
  output logic [1:0]  status,
  output logic [5:0]  d,
  output logic [2:0]  u
);

  logic [3:0] state = 4'd0;

  // Leave c[1:0] unknown and u floating, everything else known
  assign prdata  = '0;
  assign pready  = 1'b1;
  assign c       = 6'b1000xx;
  assign f       = 7'd64;
  assign n       = 5'd16;
  assign cal16   = 1'b0;
  assign ce      = 1'b1;
  assign inj_en  = 1'b0;
  assign div_rst = 1'b1;
  assign status  = 2'b00;
  assign d       = 6'd32;
  assign u       = 3'bzzz;

endmodule
