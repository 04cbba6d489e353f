// Count crossing testbench
`timescale 1ps/1ps

module tb_count;

  localparam time HALF = 2000;

  logic        clk = 1'b0;
  logic        clk_cnt = 1'b0;
  logic        rst_n;
  logic [7:0]  t = 8'b0000_1111;
  logic [3:0]  q = '0;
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
  integer      edges = 0;
  integer      mode = 0;
  logic [15:0] read_value;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  ctrl dut (
    .clk(clk), .clk_cnt(clk_cnt), .rst_n(rst_n), .t(t), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(c), .f(f), .n(n), .cal16(cal16), .ce(ce), .inj_en(inj_en), .div_rst(div_rst),
    .status(status), .d(), .u()
  );

  task automatic check(input bit ok, input string message);
    if (ok) begin
      $display("PASS %s", message);
    end else begin
      $display("FAIL %s", message);
      failures++;
    end
  endtask

  // Make one edge a reference cycle (as the window does in lock) or a fast clock at 600 MHz
  always @(posedge clk)
    if (mode == 1) begin
      #1300 clk_cnt = 1'b1;
      #2000 clk_cnt = 1'b0;
    end

  initial forever begin
    #833;
    if (mode == 2)
      clk_cnt = !clk_cnt;
  end

  always @(posedge clk_cnt)
    edges++;

  // Sum the per-cycle counts over a run and compare with the edges made
  task automatic measure(input integer run_mode, input integer cycles, input integer low,
                         input integer high, input string name);
    integer sum;
    integer edges_start;
    integer bad;
    mode = run_mode;
    repeat (10) @(posedge clk);
    #10 edges_start = edges;
    sum = 0;
    bad = 0;
    repeat (cycles) begin
      @(posedge clk);
      #10;
      sum += dut.count;
      if (dut.count < low || dut.count > high)
        bad++;
    end
    // Wait out the synchroniser before comparing totals
    repeat (3) begin
      @(posedge clk);
      #10 sum += dut.count;
    end
    check(bad == 0, $sformatf("%s: every per-cycle count within %0d to %0d", name, low, high));
    check(sum >= edges - edges_start - 3 && sum <= edges - edges_start + 3,
          $sformatf("%s: counts sum to %0d against %0d edges", name, sum, edges - edges_start));
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    mode = 1;
    repeat (4) @(posedge clk);

    measure(1, 64, 1, 1, "one edge a cycle");
    apb_read(8'h34, read_value);
    check(read_value == 1, $sformatf("COUNT reads %0d", read_value));

    measure(2, 100, 2, 3, "600 MHz count clock");
    apb_read(8'h38, read_value);
    check(read_value == 12'(dut.count_total), $sformatf("COUNT_TOTAL reads %0d", read_value));

    measure(0, 20, 0, 0, "stopped count clock");

    if (failures != 0)
      $fatal(1, "FAIL tb_count: %0d checks failed", failures);
    $display("PASS tb_count");
    $finish;
  end

  initial begin
    #5_000_000;
    $fatal(1, "FAIL tb_count: timeout");
  end

endmodule
