// Loop model harness for d_cosim
`timescale 1ps/1ps

module model_harness (
  input  wire       \ref ,
  input  wire       p4_half,
  input  wire [7:0] t,
  output wire [5:0] c,
  output wire [6:0] f,
  output wire [5:0] d,
  output wire [2:0] u,
  output wire       inj_en,
  output logic      win,
  output wire       locked
);

  // Delays of the divider cells, in the middle of their measured ranges
  localparam integer RELEASE_DELAY_PS = 18;
  localparam integer DOUT_DELAY_PS    = 29;
  localparam integer WIN_DELAY_PS     = 24;

  wire  [4:0] n;
  wire        cal16;
  wire        ce;
  wire        div_rst;
  logic       rst;
  logic       mark;
  logic [3:0] q;
  integer     edges;
  realtime    last_edge;
  realtime    period;

  loop_harness logic_side (
    .\ref    (\ref ),
    .clk_cnt (win),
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

  initial begin
    rst    = 1'b1;
    win    = 1'b0;
    q      = 4'd15;
    edges  = 0;
    last_edge = 0;
    period = 250;
  end

  // Release the divider on the start edge, which rises with every reference edge
  always @(posedge \ref )
    rst <= #(RELEASE_DELAY_PS) div_rst;

  // Each edge of p4_half is a rising edge of p4. The real clock gate samples ce half a ring
  // period earlier, which moves a count window by half a period and changes no count.
  always @(p4_half) begin
    period    = $realtime - last_edge < 1000 ? $realtime - last_edge : 1000;
    last_edge = $realtime;
    mark      = 1'b0;
    if (rst) begin
      edges = 0;
      q     <= #(DOUT_DELAY_PS) 4'd15;
    end else if (ce) begin
      edges = edges + 1;
      mark  = edges % (cal16 ? 16 : n) == 0;
      q     <= #(DOUT_DELAY_PS) 4'((edges - 1) % 16);
    end

    // dout follows the edge, and p2 falls three tenths of a period later and retimes it
    if (rst || ce)
      win <= #(0.3 * period + WIN_DELAY_PS) mark;
  end

endmodule
