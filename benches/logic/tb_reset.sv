// Reset test of ctrl
`timescale 1ps/1ps

module tb_reset;

  localparam time HALF = 2000;
  localparam int  BITS = 50;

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
  wire  [5:0]  d;
  wire  [2:0]  u;

  bit          checking = 1'b0;
  bit          inputs_known = 1'b0;
  bit          unknown [0:BITS-1];
  integer      samples = 0;
  integer      unknown_bits;
  logic [15:0] read_value;

  `include "apb_tasks.svh"

  always #HALF clk = !clk;

  ctrl dut (
    .clk(clk), .clk_cnt(clk_cnt), .rst_n(rst_n), .t(t), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(c), .f(f), .n(n), .cal16(cal16), .ce(ce), .inj_en(inj_en), .div_rst(div_rst),
    .status(status), .d(d), .u(u)
  );

  // Icarus misreads $isunknown on a concatenation of nets, so the outputs are gathered on one net first.
  wire [BITS-1:0] outputs = {c, f, n, cal16, ce, inj_en, div_rst, status, d, u, pready, prdata};

  // Mark every output bit that is ever X or Z while checking
  always #250
    if (checking) begin
      samples++;
      if ($isunknown(outputs))
        for (int i = 0; i < BITS; i++)
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
            unknown[i] = 1'b1;
    end

  // Count and step the divider once the inputs are known
  always #900
    if (inputs_known) begin
      clk_cnt = !clk_cnt;
      q = q + 4'd1;
    end

  always @(posedge clk)
    if (inputs_known)
      #100 t = (t == 8'b0000_0011) ? 8'b0000_0001 : 8'b0000_0011;

  initial begin
    foreach (unknown[i])
      unknown[i] = 1'b0;

    // Assert reset with every input unknown
    t       = 'x;
    q       = 'x;
    clk_cnt = 'x;
    rst_n   = 1'b1;
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    $display("INFO reset asserted with unknown t, q and clk_cnt");
    repeat (2) @(posedge clk);

    // Release with known inputs and let the calibration run
    t            = 8'b0000_0011;
    q            = 4'd0;
    clk_cnt      = 1'b0;
    inputs_known = 1'b1;
    rst_n <= 1'b1;
    repeat (700) @(posedge clk);
    $display("INFO state %0d after 700 cycles of calibration", dut.state);

    // Take the preset path through INJ and TRACK
    apb_write(8'h10, 16'd4);
    apb_write(8'h00, 16'h0001);
    repeat (100) @(posedge clk);
    $display("INFO state %0d after a start", dut.state);

    // Read every register
    for (int address = 0; address < 8'h74; address += 4)
      apb_read(8'(address), read_value);
    $display("INFO registers read");

    // Reset in the middle of a cycle and release again
    #700 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (100) @(posedge clk);

    checking = 1'b0;
    unknown_bits = 0;
    foreach (unknown[i])
      unknown_bits += unknown[i];
    $display("INFO %0d samples of %0d output bits", samples, BITS);
    $display("RESET_UNKNOWNS %0d", unknown_bits);
    $finish;
  end

endmodule
