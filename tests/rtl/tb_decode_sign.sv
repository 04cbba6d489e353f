// Decode sign testbench
`timescale 1ps/1ps

module tb_decode_sign;

  localparam time HALF = 2000;

  logic              clk = 1'b0;
  logic              clk_cnt = 1'b0;
  logic              rst_n;
  logic [7:0]        t = '0;
  logic [3:0]        q = '0;
  logic              psel = 1'b0;
  logic              penable = 1'b0;
  logic              pwrite = 1'b0;
  logic [7:0]        paddr = '0;
  logic [15:0]       pwdata = '0;
  wire  [15:0]       prdata;
  wire               pready;
  wire  [5:0]        c;
  wire  [6:0]        f;
  wire  [4:0]        n;
  wire               cal16;
  wire               ce;
  wire               inj_en;
  wire               div_rst;
  wire  [1:0]        status;

  logic [7:0]        word;
  logic [2:0]        setpoint;
  wire  [3:0]        k;
  wire  signed [4:0] r2;
  wire               in_window;
  integer            failures = 0;
  logic [6:0]        f_before;
  logic [15:0]       read_value;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  tdc_decode decode (.t(word), .setpoint(setpoint), .k(k), .r2(r2), .in_window(in_window));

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

  function automatic logic [7:0] thermometer(input integer ones);
    return 8'((1 << ones) - 1);
  endfunction

  // Hold one reading for a number of cycles, changing t after the rising edge as the TDC would
  task automatic feed(input integer ones, input integer cycles);
    repeat (cycles) begin
      @(posedge clk);
      #100 t = thermometer(ones);
    end
  endtask

  initial begin
    // Check the decode of every count at every set-point
    for (int point = 1; point <= 7; point++)
      for (int ones = 0; ones <= 8; ones++) begin
        setpoint = 3'(point);
        word = thermometer(ones);
        #1;
        check(r2 == 2 * ones - 2 * point + 1 && k == ones
              && in_window == (ones == point - 1 || ones == point),
              $sformatf("set-point %0d: k=%0d gives r2=%0d in_window=%0b", point, ones, r2,
                        in_window));
      end

    // Check that a bubble only moves k by its size
    setpoint = 3'd4;
    word = 8'b0001_0111;
    #1;
    check(k == 4 && r2 == 1, $sformatf("bubble word %b gives k=%0d r2=%0d", word, k, r2));

    // Reset and start with a short pull-in
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    apb_read(8'h3C, read_value);
    check(read_value == 16'd2, $sformatf("set-point resets to 2 (read %0d)", read_value));
    apb_write(8'h3C, 16'd4);
    apb_write(8'h08, 16'd64);
    apb_write(8'h10, 16'd2);
    apb_write(8'h00, 16'h0001);
    wait (dut.state == 4'd5);
    $display("INFO tracking at %0t ps, f=%0d", $time, f);

    // Hold a slow reading
    feed(6, 2);
    f_before = f;
    feed(6, 8);
    check(f < f_before, $sformatf("slow reading k=6 lowers f from %0d to %0d", f_before, f));

    // Hold a fast reading
    feed(1, 2);
    f_before = f;
    feed(1, 8);
    check(f > f_before, $sformatf("fast reading k=1 raises f from %0d to %0d", f_before, f));

    // Check that the dither about the set-point leaves f alone on average
    f_before = f;
    repeat (8) begin
      feed(3, 1);
      feed(4, 1);
    end
    check(f >= f_before - 1 && f <= f_before + 1,
          $sformatf("dither k=3/4 keeps f near %0d (now %0d)", f_before, f));

    if (failures != 0)
      $fatal(1, "FAIL tb_decode_sign: %0d checks failed", failures);
    $display("PASS tb_decode_sign");
    $finish;
  end

  initial begin
    #5_000_000;
    $fatal(1, "FAIL tb_decode_sign: timeout");
  end

endmodule
