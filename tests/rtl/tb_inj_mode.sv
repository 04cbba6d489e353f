// Injection mode register testbench
`timescale 1ps/1ps

module tb_inj_mode;

  localparam time HALF = 2000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  wire  [15:0] prdata;
  wire         pready;
  wire         inj_mode;
  logic [15:0] read_value;
  integer      failures = 0;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  ctrl dut (
    .clk(clk), .clk_cnt(1'b0), .rst_n(rst_n), .t(8'd0), .q(4'd0),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(), .f(), .n(), .cal16(), .ce(), .inj_en(), .div_rst(), .status(), .d(), .u(),
    .inj_mode(inj_mode)
  );

  task automatic check(input bit ok, input string message);
    if (ok) begin
      $display("PASS %s", message);
    end else begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  initial begin
    // Reset
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    check(inj_mode === 1'b0, $sformatf("inj_mode is 0 after reset (%b)", inj_mode));
    apb_read(8'h74, read_value);
    check(read_value === 16'd0, $sformatf("INJ_MODE resets to 0 (read %0d)", read_value));

    // Set multiphase: the output follows on the falling edge after the write, not on the write's edge
    apb_write(8'h74, 16'h0001);
    #1;
    check(inj_mode === 1'b0, "inj_mode holds through the rising edge of the write");
    @(negedge clk);
    #1;
    check(inj_mode === 1'b1, "inj_mode is 1 after the falling edge");
    apb_read(8'h74, read_value);
    check(read_value === 16'd1, $sformatf("INJ_MODE reads 1 (read %0d)", read_value));

    // Only bit 0 is kept
    apb_write(8'h74, 16'hFFFE);
    apb_read(8'h74, read_value);
    check(read_value === 16'd0, $sformatf("a write of FFFE leaves INJ_MODE 0 (read %0d)", read_value));
    @(negedge clk);
    #1;
    check(inj_mode === 1'b0, "inj_mode returns to 0");

    // Neighbouring registers do not move the mode
    apb_write(8'h74, 16'h0001);
    apb_write(8'h70, 16'h0000);
    apb_read(8'h74, read_value);
    check(read_value === 16'd1, "a write of TRIM_ROUNDS leaves INJ_MODE 1");

    if (failures != 0)
      $fatal(1, "FAIL tb_inj_mode: %0d checks failed", failures);
    $display("PASS tb_inj_mode");
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "FAIL tb_inj_mode: timeout");
  end

endmodule
