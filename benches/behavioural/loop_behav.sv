// Loop harness with behavioural blocks for bring-up
`timescale 1ps/1ps

module loop_behav (
  input  wire       \ref ,
  input  wire       p1,
  input  wire       p2,
  input  wire       p4,
  input  wire       p5,
  input  wire       start,
  input  wire       win_in,
  input  wire [7:0] t_in,
  input  wire [3:0] q_in,
  output wire [5:0] c,
  output wire [6:0] f,
  output wire [4:0] n,
  output wire       cal16,
  output wire       ce,
  output wire       inj_en,
  output wire       div_rst,
  output wire       locked,
  output wire       pulse_b,
  output wire       pulse_copy_b,
  output wire       win_b
);
  wire [7:0] t_b;
  wire [3:0] q_b;

`ifdef BEHAV_TDC
  wire [7:0] t = t_b;
`else
  wire [7:0] t = t_in;
`endif
`ifdef BEHAV_DIVIDER
  wire win = win_b;
  wire [3:0] q = q_b;
`else
  wire win = win_in;
  wire [3:0] q = q_in;
`endif

  loop_harness harness (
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
    .locked  (locked)
  );

  behav_blocks blocks (
    .ref_clk (\ref ),
    .inj_en  (inj_en),
    .div_rst (div_rst),
    .n       (n),
    .p1      (p1),
    .p2      (p2),
    .p4      (p4),
    .p5      (p5),
    .tdc_window (win),
    .start   (start),
    .pulse   (pulse_b),
    .pulse_copy (pulse_copy_b),
    .t       (t_b),
    .win     (win_b),
    .q       (q_b)
  );
endmodule
