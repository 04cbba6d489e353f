// Sequencer testbench
`timescale 1ps/1ps

module tb_sequencer;

  localparam time HALF = 2000;
  localparam int  PULLIN = 10;
  localparam int  FINE_PRESET = 70;
  localparam logic [3:0] RESET = 4'd0, INJ = 4'd4, TRACK = 4'd5, LOCKED = 4'd6, FAIL = 4'd7;

  logic        clk = 1'b0;
  logic        clk_cnt = 1'b0;
  logic        rst_n;
  logic [7:0]  t = '0;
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
  wire  [5:0]  d;
  wire  [2:0]  u;

  integer      failures = 0;
  time         last_fall = 0;
  integer      pulses = 0;
  integer      pulses_at_release = -1;
  integer      f_changes_in_inj = 0;
  logic [15:0] read_value;
  bit          ring_model = 1'b0;
  real         f_star = 50.3;
  integer      reading = 6;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  ctrl dut (
    .clk(clk), .clk_cnt(clk_cnt), .rst_n(rst_n), .t(t), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(c), .f(f), .n(n), .cal16(cal16), .ce(ce), .inj_en(inj_en), .div_rst(div_rst),
    .status(status), .d(d), .u(u)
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

  // Watch edges of the falling-edge outputs
  always @(negedge clk)
    last_fall = $time;

  always @(inj_en or div_rst)
    if (rst_n === 1'b1 && $time != last_fall) begin
      $display("FAIL inj_en or div_rst changed at %0t ps, away from a falling edge", $time);
      failures++;
    end

  // Count injected pulses before the divider is released
  always @(posedge clk)
    if (inj_en)
      pulses++;

  always @(negedge div_rst)
    if (rst_n === 1'b1 && dut.state == INJ && pulses_at_release < 0)
      pulses_at_release = pulses;

  always @(f)
    if (dut.state == INJ && rst_n === 1'b1 && !ring_model)
      f_changes_in_inj++;

  // Drive the TDC word, from a fixed reading or from a ring whose error follows the fine code
  always @(posedge clk) begin
    real e_ps;
    integer ones;
    if (ring_model) begin
      e_ps = 3.5 + 1.1 * (f - f_star);
      ones = $floor((e_ps - 3.5) / 4.0) + 4;
      if (ones < 0) ones = 0;
      if (ones > 8) ones = 8;
    end else begin
      ones = reading;
    end
    #100 t = thermometer(ones);
  end

  task automatic wait_state(input logic [3:0] target, input integer cycles, input string message);
    integer waited = 0;
    while (dut.state != target && waited < cycles) begin
      @(posedge clk);
      waited++;
    end
    check(dut.state == target, $sformatf("%s after %0d cycles", message, waited));
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);

    // Park the calibration, then set presets and check read-back
    apb_write(8'h00, 16'h0002);
    repeat (2) @(posedge clk);
    @(negedge clk);
    #1 check(cal16 === 1'b0 && div_rst === 1'b1, "a stop write parks the sequencer in RESET");
    apb_write(8'h3C, 16'd4);
    apb_write(8'h04, 16'd20);
    apb_write(8'h08, 16'(FINE_PRESET));
    apb_write(8'h10, 16'(PULLIN));
    repeat (2) @(posedge clk);
    check(c == 20 && f == FINE_PRESET && n == 16 && !inj_en && div_rst,
          $sformatf("RESET follows presets c=%0d f=%0d n=%0d, injection off, divider held", c, f, n));
    apb_read(8'h24, read_value);
    check(read_value == {2'b0, 6'd20, 1'b0, 7'(FINE_PRESET)}, $sformatf("CODES reads %h", read_value));

    // Start with an out-of-window reading so that a running filter would move f
    reading = 6;
    apb_write(8'h00, 16'h0001);
    wait_state(INJ, 4, "INJ reached");
    @(negedge clk);
    #1 check(inj_en === 1'b1, "inj_en set on the first falling edge in INJ");
    wait_state(TRACK, PULLIN + 8, "TRACK reached");
    check(pulses_at_release == PULLIN,
          $sformatf("div_rst released after %0d injected pulses", pulses_at_release));
    check(f_changes_in_inj == 0 && f == FINE_PRESET, $sformatf("f held at %0d during pull-in", f));

    // Feed readings in the window
    reading = 3;
    @(posedge clk);
    fork
      forever @(posedge clk) reading = (reading == 3) ? 4 : 3;
      wait_state(LOCKED, 40, "LOCKED reached on readings k=3/4");
    join_any
    disable fork;
    @(posedge clk);
    check(status[0] === 1'b1, "lock status set");
    apb_read(8'h20, read_value);
    check(read_value[11:8] == LOCKED && read_value[0], $sformatf("STATUS reads %h", read_value));

    // Lose lock with 4 saturated readings in 16
    repeat (3) begin
      reading = 8;
      @(posedge clk);
      reading = 4;
      repeat (3) @(posedge clk);
    end
    repeat (3) @(posedge clk);
    check(dut.state == LOCKED, "3 saturated readings in 16 keep lock");
    reading = 0;
    repeat (3) @(posedge clk);
    check(dut.state == INJ && status[0] === 1'b0,
          "4 saturated readings in 16 clear lock and restart INJ on the preset path");

    // Fail three attempts with a saturated reading
    reading = 8;
    wait_state(TRACK, PULLIN + 8, "pull-in after the loss of lock");
    wait_state(INJ, 130, "TRACK without lock restarts INJ");
    wait_state(TRACK, PULLIN + 8, "second attempt tracking");
    wait_state(INJ, 130, "second failure restarts INJ");
    wait_state(TRACK, PULLIN + 8, "third attempt tracking");
    wait_state(FAIL, 130, "third failure parks in FAIL");
    repeat (2) @(posedge clk);
    check(status === 2'b10 && inj_en === 1'b0 && div_rst === 1'b1,
          "cal_fail set, injection off, divider held");
    repeat (20) @(posedge clk);
    check(dut.state == FAIL, "FAIL is held until a write");

    // Restart and close the loop around a ring model that wants f near 50
    ring_model = 1'b1;
    apb_write(8'h00, 16'h0001);
    wait_state(INJ, 4, "start write leaves FAIL");
    check(status[1] === 1'b0, "cal_fail cleared by the restart");
    wait_state(LOCKED, PULLIN + 130, "closed loop locks");
    repeat (40) @(posedge clk);
    check(dut.state == LOCKED && f >= 49 && f <= 52,
          $sformatf("closed loop holds lock at f=%0d (model centre %0.1f)", f, f_star));

    if (failures != 0)
      $fatal(1, "FAIL tb_sequencer: %0d checks failed", failures);
    $display("PASS tb_sequencer");
    $finish;
  end

  initial begin
    #10_000_000;
    $fatal(1, "FAIL tb_sequencer: timeout");
  end

endmodule
