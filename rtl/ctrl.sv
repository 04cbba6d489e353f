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
  output logic [1:0]  status,
  output logic [5:0]  d,
  output logic [2:0]  u,
  output logic        inj_mode
);

  logic              rst_sync_n;
  logic              cnt_rst_n;
  logic [7:0]        tdc_word;
  logic [7:0]        tdc_held;
  logic [3:0]        k_held;
  logic signed [4:0] r2_held;
  logic [3:0]        k;
  logic signed [4:0] r2;
  logic              in_window;
  logic              start;
  logic              stop;
  logic              calibrate;
  logic              ndiv_written;
  logic [5:0]        coarse;
  logic [6:0]        fine;
  logic [4:0]        ndiv;
  logic [7:0]        pullin;
  logic [4:0]        ki_mantissa;
  logic [3:0]        ki_shift;
  logic [7:0]        kp;
  logic [2:0]        setpoint;
  logic [5:0]        trim;
  logic              trim_written;
  logic              trim_enable;
  logic              trim_control_written;
  logic [6:0]        trim_target;
  logic [3:0]        trim_interval;
  logic [3:0]        trim_rounds;
  logic              trim_dither_hold;
  logic [2:0]        trim_dither;
  logic [5:0]        trim_code;
  logic              trim_fail;
  logic              trim_settled;
  logic              dither_enable;
  logic [15:0]       gain_target;
  logic [7:0]        fll_slow;
  logic [7:0]        inj_slow;
  logic              multiphase;
  logic [3:0]        state;
  logic [1:0]        attempts;
  logic [6:0]        ftl_preset;
  logic              inj_request;
  logic              div_hold;
  logic              ftl_load;
  logic              ftl_enable;
  logic              dither_run;
  logic [2:0]        dither_phase;
  logic              locked;
  logic              cal_fail;
  logic              preset_mode;
  logic [4:0]        gain_mantissa;
  logic [3:0]        gain_shift;
  logic [15:0]       gain_count;
  logic [6:0]        fll_code;
  logic [6:0]        inj_code;
  logic [4:0]        ki_mantissa_used;
  logic [3:0]        ki_shift_used;
  logic [22:0]       integrator;
  logic [11:0]       count_total;
  logic [7:0]        count;
  logic [3:0]        q_meta;
  logic [3:0]        q_sync;
  logic [3:0]        q_held;
  logic              window_go;
  logic [7:0]        window_length;
  logic              window_done;
  logic              window_open_next;
  logic              band_settling;
  logic              ftl_gains_load;
  logic [15:0]       window_count;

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

  // Hold the reading on a rising edge for the register file and the sequencer with its trim.
  // Only the FTL uses the falling-edge capture directly, through its nine candidates.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      tdc_held <= '0;
      k_held   <= '0;
      r2_held  <= '0;
    end else begin
      tdc_held <= tdc_word;
      k_held   <= k;
      r2_held  <= r2;
    end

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
    .calibrate   (calibrate),
    .ndiv_written (ndiv_written),
    .coarse      (coarse),
    .fine        (fine),
    .ndiv        (ndiv),
    .pullin      (pullin),
    .ki_mantissa (ki_mantissa),
    .ki_shift    (ki_shift),
    .kp          (kp),
    .setpoint    (setpoint),
    .trim        (trim),
    .trim_written (trim_written),
    .trim_enable (trim_enable),
    .trim_control_written (trim_control_written),
    .trim_target (trim_target),
    .trim_interval (trim_interval),
    .trim_rounds (trim_rounds),
    .dither_enable (dither_enable),
    .gain_target (gain_target),
    .fll_slow    (fll_slow),
    .inj_slow    (inj_slow),
    .multiphase  (multiphase),
    .state       (state),
    .attempts    (attempts),
    .locked      (locked),
    .cal_fail    (cal_fail),
    .trim_fail   (trim_fail),
    .trim_settled (trim_settled),
    .trim_code   (trim_code),
    .c           (c),
    .f           (f),
    .integrator  (integrator),
    .tdc_word    (tdc_held),
    .k           (k_held),
    .r2          (r2_held),
    .count       (count),
    .count_total (count_total),
    .gain_mantissa (gain_mantissa),
    .gain_shift  (gain_shift),
    .gain_count  (gain_count),
    .fll_code    (fll_code),
    .inj_code    (inj_code),
    .window_count (window_count)
  );

  sequencer sequence_control (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .start         (start),
    .stop          (stop),
    .calibrate     (calibrate),
    .ndiv_written  (ndiv_written),
    .coarse_preset (coarse),
    .fine_preset   (fine),
    .ndiv          (ndiv),
    .pullin        (pullin),
    .gain_target   (gain_target),
    .fll_slow      (fll_slow),
    .inj_slow      (inj_slow),
    .trim_enable   (trim_enable),
    .trim_load     (trim_written),
    .trim_preset   (trim),
    .trim_restart  (trim_control_written),
    .trim_target   (trim_target),
    .trim_interval (trim_interval),
    .trim_rounds   (trim_rounds),
    .k             (k_held),
    .r2            (r2_held),
    .f             (f),
    .count_go      (window_go),
    .count_length  (window_length),
    .count_done    (window_done),
    .count_open_next (window_open_next),
    .band_settling (band_settling),
    .count         (window_count),
    .state         (state),
    .attempts      (attempts),
    .coarse        (c),
    .ftl_preset    (ftl_preset),
    .ftl_load      (ftl_load),
    .ftl_enable    (ftl_enable),
    .inj_request   (inj_request),
    .div_hold      (div_hold),
    .cal16         (cal16),
    .ce            (ce),
    .ftl_gains_load (ftl_gains_load),
    .dither_run    (dither_run),
    .dither_phase  (dither_phase),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .preset_mode   (preset_mode),
    .gain_mantissa (gain_mantissa),
    .gain_shift    (gain_shift),
    .gain_count    (gain_count),
    .fll_code      (fll_code),
    .inj_code      (inj_code),
    .trim_code     (trim_code),
    .trim_fail     (trim_fail),
    .trim_settled  (trim_settled),
    .trim_dither_hold (trim_dither_hold),
    .trim_dither   (trim_dither)
  );

  // Use the preset gain on the preset path and the calibrated one otherwise
  assign ki_mantissa_used = preset_mode ? ki_mantissa : gain_mantissa;
  assign ki_shift_used    = preset_mode ? ki_shift : gain_shift;

  ftl filter (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .load        (ftl_load),
    .gains_load  (ftl_gains_load),
    .enable      (ftl_enable),
    .preset      (ftl_preset),
    .k           (k),
    .setpoint    (setpoint),
    .ki_mantissa (ki_mantissa_used),
    .ki_shift    (ki_shift_used),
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

  // Bring q over, which is static once a window has closed
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      q_meta <= '0;
      q_sync <= '0;
      q_held <= '0;
    end else begin
      q_meta <= q;
      q_sync <= q_meta;
      q_held <= q_sync;
    end

  count_window window (
    .clk       (clk),
    .rst_n     (rst_sync_n),
    .go        (window_go),
    .length    (window_length),
    .win_total (count_total),
    .q_sync    (q_held),
    .hold      (band_settling),
    .open_next (window_open_next),
    .done      (window_done),
    .count     (window_count)
  );

  // Move injection, divider reset and the TDC codes on the falling edge, 2 ns away from the start edge
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      inj_en  <= 1'b0;
      div_rst <= 1'b1;
      d       <= 6'd32;
      u       <= '0;
      inj_mode <= 1'b0;
    end else begin
      inj_en  <= inj_request;
      inj_mode <= multiphase;
      div_rst <= div_hold;
      d       <= trim_code;
      u       <= trim_dither_hold ? trim_dither :
                 dither_run && dither_enable ? dither_step(dither_phase) : 3'd0;
    end

  // Bit-reversed order, so every half of the period spans the whole dither range
  function automatic logic [2:0] dither_step(input logic [2:0] phase);
    return {phase[0], phase[1], phase[2]};
  endfunction

  // Drive the remaining outputs
  assign n      = ndiv;
  assign status = {cal_fail, locked};

endmodule
