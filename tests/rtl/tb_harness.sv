// Loop harness testbench
`timescale 1ps/1ps

module tb_harness;

  localparam time HALF = 2000;

  logic       clock = 1'b0;
  logic       clk_cnt = 1'b0;
  logic [7:0] t = '0;
  logic [3:0] q = '0;
  wire  [5:0] c;
  wire  [6:0] f;
  wire  [4:0] n;
  wire        cal16;
  wire        ce;
  wire        inj_en;
  wire        div_rst;
  wire        locked;
  wire  [5:0] d;
  wire  [2:0] u;

  integer     cycles = 200;
  integer     unknown_edges = 0;
  integer     edge_number = 0;
  real        f_star = 50.3;

  // Icarus misreads $isunknown on a concatenation of nets, so the outputs are gathered on one net first.
  wire [32:0] outputs = {c, f, n, cal16, ce, inj_en, div_rst, locked, d, u};

  always #HALF clock = !clock;

  loop_harness harness (
    .\ref    (clock),
    .clk_cnt (clk_cnt),
    .t       (t),
    .q       (q),
    .c       (c),
    .f       (f),
    .n       (n),
    .cal16   (cal16),
    .ce      (ce),
    .inj_en  (inj_en),
    .div_rst (div_rst),
    .locked  (locked),
    .d       (d),
    .u       (u)
  );

  function automatic logic [7:0] thermometer(input integer ones);
    return 8'((1 << ones) - 1);
  endfunction

  // Model the ring, the TDC and the window once the divider runs
  always @(posedge clock) begin
    real    e_ps;
    integer ones;
    edge_number++;
    if ($isunknown(outputs))
      unknown_edges++;
    e_ps = 3.5 + 1.1 * (f - f_star);
    ones = $floor((e_ps - 3.5) / 4.0) + 4;
    if (ones < 0) ones = 0;
    if (ones > 8) ones = 8;
    #100 t = div_rst ? 8'hFF : thermometer(ones);
    if (!div_rst) begin
      #1200 clk_cnt = 1'b1;
      #2000 clk_cnt = 1'b0;
    end
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    $display("INFO running %0d reference cycles", cycles);
    repeat (cycles) @(posedge clock);
    #10;
    $display("INFO final f=%0d c=%0d n=%0d locked=%0b", f, c, n, locked);
    if (unknown_edges != 0)
      $fatal(1, "FAIL tb_harness: outputs unknown at %0d edges", unknown_edges);
    if (!locked && !$test$plusargs("allow_unlocked"))
      $fatal(1, "FAIL tb_harness: no lock after %0d cycles", cycles);
    $display("PASS tb_harness");
    $finish;
  end

endmodule
