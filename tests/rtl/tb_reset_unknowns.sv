// Reset unknowns testbench
`timescale 1ps/1ps

module tb_reset_unknowns;

  localparam time HALF = 2000;

  logic        clk = 1'b0;
  logic        clk_cnt;
  logic        rst_n;
  logic [7:0]  t;
  logic [3:0]  q;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  wire  [15:0] prdata;
  wire         pready;
  wire  [5:0]  c;
  wire  [6:0]  f;
  wire  [4:0]  n;
  wire         cal16;
  wire         ce;
  wire         inj_en;
  wire         div_rst;
  wire  [1:0]  status;

  integer      failures = 0;
  integer      samples = 0;
  bit          checking = 1'b0;
  bit          count_clock = 1'b0;
  logic [15:0] read_value;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  always #833 if (count_clock) clk_cnt = (clk_cnt === 1'b1) ? 1'b0 : 1'b1;

  ctrl dut (
    .clk(clk), .clk_cnt(clk_cnt), .rst_n(rst_n), .t(t), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(c), .f(f), .n(n), .cal16(cal16), .ce(ce), .inj_en(inj_en), .div_rst(div_rst),
    .status(status)
  );

  wire [42:0] outputs = {c, f, n, cal16, ce, inj_en, div_rst, status, pready, prdata};

  // Sample every output often while checking is on
  always #250
    if (checking) begin
      samples++;
      if ($isunknown(outputs)) begin
        if (failures < 10)
          $display("FAIL unknown output at %0t ps: c=%b f=%b n=%b cal16=%b ce=%b inj_en=%b div_rst=%b status=%b pready=%b prdata=%b",
                   $time, c, f, n, cal16, ce, inj_en, div_rst, status, pready, prdata);
        failures++;
      end
    end

  initial begin
    // Leave the data inputs unknown and assert reset
    t       = 'x;
    q       = 'x;
    clk_cnt = 'x;
    rst_n   = 1'b1;
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    $display("INFO reset asserted with unknown t, q and clk_cnt");

    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    count_clock = 1'b1;

    // Run through pull-in with t still unknown
    apb_write(8'h10, 16'd4);
    apb_write(8'h00, 16'h0001);
    wait (dut.state == 4'd4);
    $display("INFO INJ at %0t ps", $time);
    repeat (3) @(posedge clk);

    // Give the TDC a known word before tracking starts
    @(posedge clk);
    #100 t = 8'b0000_1111;
    q = 4'b0101;
    wait (dut.state == 4'd5);
    $display("INFO TRACK at %0t ps", $time);
    repeat (40) @(posedge clk);

    // Read every register
    for (int address = 0; address < 8'h40; address += 4) begin
      apb_read(8'(address), read_value);
      if ($isunknown(read_value)) begin
        $display("FAIL register %h reads %b", address, read_value);
        failures++;
      end
    end
    $display("INFO registers read");

    // Assert reset in the middle of a cycle and release it again
    #700 rst_n = 1'b0;
    #1;
    if ($isunknown(outputs) || inj_en !== 1'b0 || div_rst !== 1'b1) begin
      $display("FAIL outputs after a second reset: inj_en=%b div_rst=%b", inj_en, div_rst);
      failures++;
    end
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (10) @(posedge clk);

    checking = 1'b0;
    $display("INFO %0d samples checked", samples);
    if (failures != 0)
      $fatal(1, "FAIL tb_reset_unknowns: %0d unknown samples", failures);
    $display("PASS no output unknown after reset");
    $display("PASS tb_reset_unknowns");
    $finish;
  end

  initial begin
    #5_000_000;
    $fatal(1, "FAIL tb_reset_unknowns: timeout");
  end

endmodule
