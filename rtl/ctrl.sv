// Loop control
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
  output logic [1:0]  status
);

  logic              rst_sync_n;
  logic              cnt_rst_n;
  logic [7:0]        tdc_word;
  logic [3:0]        k;
  logic signed [4:0] r2;
  logic              in_window;
  logic              start;
  logic              stop;
  logic [5:0]        coarse;
  logic [6:0]        fine;
  logic [4:0]        ndiv;
  logic [7:0]        pullin;
  logic [4:0]        ki_mantissa;
  logic [3:0]        ki_shift;
  logic [7:0]        kp;
  logic [2:0]        setpoint;
  logic [3:0]        state;
  logic [1:0]        attempts;
  logic              inj_request;
  logic              div_hold;
  logic              ftl_load;
  logic              ftl_enable;
  logic              locked;
  logic              cal_fail;
  logic [22:0]       integrator;
  logic [11:0]       count_total;
  logic [7:0]        count;

  // Synchronise reset release
  reset_sync ref_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  reset_sync count_reset (
    .clk        (clk_cnt),
    .rst_n      (rst_n),
    .rst_sync_n (cnt_rst_n)
  );

  // Capture the TDC word on the falling edge, 2 ns after the stop edge
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      tdc_word <= '0;
    else
      tdc_word <= t;

  tdc_decode decode (
    .t         (tdc_word),
    .setpoint  (setpoint),
    .k         (k),
    .r2        (r2),
    .in_window (in_window)
  );

  ctrl_regs regs (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .start       (start),
    .stop        (stop),
    .coarse      (coarse),
    .fine        (fine),
    .ndiv        (ndiv),
    .pullin      (pullin),
    .ki_mantissa (ki_mantissa),
    .ki_shift    (ki_shift),
    .kp          (kp),
    .setpoint    (setpoint),
    .state       (state),
    .attempts    (attempts),
    .locked      (locked),
    .cal_fail    (cal_fail),
    .c           (c),
    .f           (f),
    .integrator  (integrator),
    .tdc_word    (tdc_word),
    .k           (k),
    .r2          (r2),
    .count       (count),
    .count_total (count_total)
  );

  sequencer sequence_control (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .start       (start),
    .stop        (stop),
    .pullin      (pullin),
    .in_window   (in_window),
    .state       (state),
    .attempts    (attempts),
    .inj_request (inj_request),
    .div_hold    (div_hold),
    .ftl_load    (ftl_load),
    .ftl_enable  (ftl_enable),
    .locked      (locked),
    .cal_fail    (cal_fail)
  );

  ftl filter (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .load        (ftl_load),
    .enable      (ftl_enable),
    .preset      (fine),
    .r2          (r2),
    .ki_mantissa (ki_mantissa),
    .ki_shift    (ki_shift),
    .kp          (kp),
    .f           (f),
    .integrator  (integrator)
  );

  count_sync #(.WIDTH(12)) counter (
    .clk_cnt   (clk_cnt),
    .cnt_rst_n (cnt_rst_n),
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .total     (count_total),
    .per_cycle (count)
  );

  // Move injection and divider reset on the falling edge, where pulse_gen and retime_ff expect them
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      inj_en  <= 1'b0;
      div_rst <= 1'b1;
    end else begin
      inj_en  <= inj_request;
      div_rst <= div_hold;
    end

  // Drive the remaining outputs
  assign c      = coarse;
  assign n      = ndiv;
  assign cal16  = 1'b0;
  assign ce     = 1'b1;
  assign status = {cal_fail, locked};

endmodule
