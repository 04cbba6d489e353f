// Logic bench around the loop model
`timescale 1ps/1fs

module tb_logic;

  localparam int    HOLD_CYCLES = 128;
  localparam int    FAIL_CYCLES = 64;
  localparam real   LOCK_LIMIT_PS = 4.0e6;
  localparam real   NOMINAL_FREF_MHZ = 250.0;
  localparam int    SETPOINT_CODE = 2;
  localparam real   A_STAR_PS = 4.5;
  localparam real   BAND_SLACK_COUNTS = 2.0;
  localparam real   DRIFT_PER_CYCLE = 2.5e-5;
  localparam real   DRIFT_LIMIT_PS = 10.0e6;
  localparam logic [3:0] BAND = 4'd1, GAIN = 4'd2, FLL = 4'd3, INJ = 4'd4, TRACK = 4'd5,
                         LOCKED = 4'd6, FAIL = 4'd7;
  localparam real   GAIN_CYCLES = 96.0;
  localparam real   GAIN_LOW_CODE = 16.0;
  localparam real   GAIN_HIGH_CODE = 112.0;
  localparam real   KI_TOLERANCE = 0.05;
  localparam real   TRIM_MOVE_PS = 4.0;
  // The rail case loads d = 16 through TRIM, so that 12 ps lies beyond reach at every corner's
  // step and code 0 comes within 20 decisions. From mid-scale the loop would hold e over 17 ps
  // late, and the cold start then missed the 4 us lock limit.
  localparam real   TRIM_RAIL_PS = 12.0;
  localparam int    TRIM_RAIL_START = 16;
  localparam int    TRIM_DECISION_CYCLES = 64 * 34;
  localparam int    TRIM_DECISIONS = 16;
  localparam int    TRIM_RAIL_DECISIONS = 20;
  localparam logic [7:0] STATUS = 8'h20, TRIM = 8'h40;

  typedef enum int {
    COLD, FLL_FAST, FLL_SLOW, CAL_FAIL, N_WRITE, JUMP_EARLY, JUMP_LATE, RESET_MID, DRIFT,
    TRIM_RETURN, TRIM_RAIL
  } kind_t;

  // Corner parameters
  string       corner = "";
  real         fmax_ghz = 0.0;
  real         fmin_ghz = 0.0;
  real         kfine_mhz = 0.0;
  real         lsb_over_stage = 0.0;
  real         e_star_ps = 1.0e9;
  real         trim_step_ps = 0.0;
  real         advance_e[$];
  real         advance_a[$];

  // DCO and ring state
  real         t0_ps;
  real         tc_ps;
  real         tf_ps;
  real         speed = 1.0;
  real         drift = 0.0;
  real         tref_ps = 4000.0;
  real         theta = 0.0;
  real         ring_freq = 0.25;
  real         e_ps = 0.0;
  real         e_tdc_ps = 0.0;
  real         lsb_ps = 3.7;
  real         start_e_ps = 0.0;
  integer      off_cycles = 2;
  bit          off_in_lock = 1'b0;
  bit          jump_cycle = 1'b0;
  integer      skips_seen = 0;
  real         boundary_shift_ps = 0.0;
  logic [22:0] held_integrator;
  logic [6:0]  held_fine;
  bit          check_hold = 1'b0;
  logic [5:0]  previous_d = 6'd32;
  integer      loaded_d = -1;
  bit          divider_held = 1'b1;
  bit          tdc_valid = 1'b0;
  real         stop_index = 0.0;
  logic [3:0]  q_count = 4'd15;
  logic        ce_sampled = 1'b0;
  integer      divide_ratio = 16;
  integer      tdc_ones = -1;

  // Case state
  string       case_name;
  kind_t       case_kind;
  real         event_time = 0.0;
  real         run_start = 0.0;
  integer      run_length = 0;
  bit          watching = 1'b0;
  bit          perturb_pending = 1'b0;
  real         perturb_counts = 0.0;
  integer      failures = 0;
  integer      case_failures = 0;
  integer      cases_run = 0;
  integer      fail_cases = 0;
  integer      fail_flagged = 0;
  real         last_fall = -1.0;
  logic [3:0]  previous_state = 4'd0;
  logic [2:0]  u_history [0:8];
  integer      dither_edges = 0;
  bit          gain_watch = 1'b0;
  integer      gain_steps = 0;
  bit          gain_missed = 1'b0;
  real         gain_measured = 0.0;
  real         gain_expected = 0.0;
  integer      gain_ones = -1;
  logic [3:0]  gain_state = 4'd0;
  logic [22:0] gain_integrator = '0;
  string       only = "";
  bit          trace = 1'b0;

  // Logic under test
  logic        ref_clk = 1'b0;
  logic        clk_cnt = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  t = 8'd0;
  logic [3:0]  q = 4'd15;
  logic        clk;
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

  assign clk = ref_clk;

  ctrl dut (
    .clk(ref_clk), .clk_cnt(clk_cnt), .rst_n(rst_n), .t(t), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .c(c), .f(f), .n(n), .cal16(cal16), .ce(ce), .inj_en(inj_en), .div_rst(div_rst),
    .status(status), .d(d), .u(u)
  );

  `include "apb_tasks.svh"

  // Read the corner parameters, refusing anything unexpected
  task automatic read_parameters(input string path);
    integer file;
    integer line_number;
    integer fields;
    string  line;
    string  key;
    real    first;
    real    second;
    string  extra;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ERROR cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      key = "";
      extra = "";
      fields = $sscanf(line, "%s %f %f %s", key, first, second, extra);
      if (fields <= 0 || key.substr(0, 0) == "#")
        continue;
      if (key == "corner") begin
        void'($sscanf(line, "%s %s", key, corner));
      end else if (key == "advance" && fields == 3) begin
        advance_e.push_back(first);
        advance_a.push_back(second);
      end else if (fields != 2) begin
        $fatal(1, "ERROR %s line %0d is garbled: %s", path, line_number, line);
      end else if (key == "fmax_ghz") begin
        fmax_ghz = first;
      end else if (key == "fmin_ghz") begin
        fmin_ghz = first;
      end else if (key == "kfine_mhz") begin
        kfine_mhz = first;
      end else if (key == "lsb_over_stage") begin
        lsb_over_stage = first;
      end else if (key == "e_star_ps") begin
        e_star_ps = first;
      end else if (key == "trim_step_ps") begin
        trim_step_ps = first;
      end else begin
        $fatal(1, "ERROR %s line %0d has the unknown key %s", path, line_number, key);
      end
    end
    $fclose(file);

    if (corner == "" || fmax_ghz <= 0.0 || fmin_ghz <= 0.0 || fmin_ghz >= fmax_ghz ||
        kfine_mhz <= 0.0 || lsb_over_stage <= 0.0 || e_star_ps > 100.0 || trim_step_ps <= 0.0 ||
        advance_e.size() < 3)
      $fatal(1, "ERROR %s lacks a parameter", path);
    for (int i = 1; i < advance_e.size(); i++)
      if (advance_e[i] <= advance_e[i - 1])
        $fatal(1, "ERROR %s: advance points must rise in e", path);

    // Make the period linear in both codes through fmax, fmin and Kfine at 4 GHz
    t0_ps = 1.0e3 / fmax_ghz;
    tf_ps = kfine_mhz / 16.0;
    tc_ps = (1.0e3 / fmin_ghz - t0_ps - 127.0 * tf_ps) / 63.0;
    $display("INFO corner %s: T0 %.2f ps, %.3f ps a band, %.4f ps a fine code", corner, t0_ps,
             tc_ps, tf_ps);
  endtask

  function automatic real period_ps(input integer band, input integer code);
    return speed * (t0_ps + band * tc_ps + code * tf_ps);
  endfunction

  // Advance of one pulse, linear between the recorded points, zero 10 ps below the first
  function automatic real advance_ps(input real error_ps);
    integer last;
    last = advance_e.size() - 1;
    if (error_ps <= advance_e[0] - 10.0)
      return 0.0;
    if (error_ps <= advance_e[0])
      return advance_a[0] * (error_ps - advance_e[0] + 10.0) / 10.0;
    if (error_ps >= advance_e[last])
      return advance_a[last];
    for (int i = 1; i <= last; i++)
      if (error_ps <= advance_e[i])
        return advance_a[i - 1] + (advance_a[i] - advance_a[i - 1]) *
               (error_ps - advance_e[i - 1]) / (advance_e[i] - advance_e[i - 1]);
    return advance_a[last];
  endfunction

  // e where the pulse advances the ring by the given amount, on the rising part of the curve
  function automatic real error_for_advance(input real wanted_ps);
    for (int i = 1; i < advance_e.size(); i++)
      if (wanted_ps <= advance_a[i])
        return advance_e[i - 1] + (advance_e[i] - advance_e[i - 1]) *
               (wanted_ps - advance_a[i - 1]) / (advance_a[i] - advance_a[i - 1]);
    return advance_e[advance_e.size() - 1];
  endfunction

  // TDC boundary between codes 1 and 2; a higher trim code delays the start and moves it later
  function automatic real boundary_ps();
    return e_star_ps + boundary_shift_ps + (real'(d) - 32.0) * trim_step_ps;
  endfunction

  // e that the loop holds, below the boundary by the mean dither of 7/16 LSB
  function automatic real held_error_ps();
    return boundary_ps() - lsb_ps * 7.0 / 16.0;
  endfunction

  function automatic logic [7:0] thermometer(input integer ones);
    return 8'((1 << ones) - 1);
  endfunction

  // Clock the reference
  initial forever begin
    #(tref_ps / 2.0) ref_clk = 1'b1;
    #(tref_ps / 2.0) ref_clk = 1'b0;
  end

  always @(negedge ref_clk)
    last_fall = $realtime;

  // Count divider edges inside one reference cycle while cal16 is set
  task automatic count_edges(input real theta_start, input real frequency, input real span_ps);
    real half;
    real elapsed;
    real due;
    half = $floor(theta_start * 2.0) + 1.0;
    elapsed = 0.0;
    forever begin
      due = (half / 2.0 - theta_start) / frequency;
      if (due >= span_ps)
        break;
      #(due - elapsed);
      elapsed = due;
      if (half - 2.0 * $floor(half / 2.0) == 0.0) begin
        if (ce_sampled)
          q_count = q_count + 4'd1;
        q = q_count;
      end else begin
        ce_sampled = ce;
        clk_cnt = q_count == 4'd15;
      end
      half = half + 1.0;
    end
  endtask

  // Step the ring model once a reference cycle
  always @(posedge ref_clk) begin
    real    theta_before;
    real    dither_ps;
    integer ones;
    logic   held_before;

    // Let the ring run over the last cycle, slowing it when it drifts
    theta = theta + ring_freq * tref_ps;
    speed = speed * (1.0 + drift);
    theta_before = theta;
    tdc_valid = 1'b0;
    jump_cycle = 1'b0;

    // Inject, placing the first pulse after a stop at the chosen start phase. A single missed
    // pulse is the trim's skip, which leaves the ring's phase alone.
    if (inj_en === 1'b1) begin
      if (off_cycles > 1) begin
        theta = $floor(theta + 0.5) - start_e_ps * ring_freq;
        theta_before = theta;
      end else if (off_cycles == 1) begin
        skips_seen++;
        jump_cycle = 1'b1;
        if (!off_in_lock)
          fail_check("a single pulse was skipped outside LOCKED");
      end
      off_cycles = 0;
      e_ps = ($floor(theta + 0.5) - theta) / ring_freq;
      if (trace)
        $display("TRACE %.3f us pulse e %.2f ps advance %.2f ps", ($realtime - event_time) / 1.0e6,
                 e_ps, advance_ps(e_ps));
      theta = theta + advance_ps(e_ps) * ring_freq;
    end else begin
      if (off_cycles == 0)
        off_in_lock = status[0] === 1'b1 && dut.state == LOCKED;
      if (off_cycles < 2)
        off_cycles++;
    end

    // Release or hold the divider on the pulse_copy edge
    held_before = divider_held;
    divider_held = div_rst !== 1'b0;
    if (divider_held) begin
      q_count = 4'd15;
      q = q_count;
      clk_cnt = 1'b0;
    end else if (held_before) begin
      stop_index = $floor(theta + 0.5);
    end else if (cal16 !== 1'b1) begin
      stop_index = stop_index + divide_ratio;
      e_tdc_ps = (stop_index - theta_before) / ring_freq;
      tdc_valid = 1'b1;
    end

    // Let the logic move its codes
    #1;
    divide_ratio = n;
    ring_freq = 1.0 / period_ps(c, f);
    lsb_ps = lsb_over_stage / (10.0 * ring_freq);

    // Read the TDC, one cycle late for the logic
    tdc_ones = -1;
    if (tdc_valid) begin
      dither_ps = lsb_ps * u / 8.0;
      ones = SETPOINT_CODE + $rtoi($floor((e_tdc_ps + dither_ps - boundary_ps()) / lsb_ps));
      if (ones < 0)
        ones = 0;
      if (ones > 8)
        ones = 8;
      tdc_ones = ones;
      #99 t = thermometer(ones);
      #200 clk_cnt = 1'b1;
      #100 clk_cnt = 1'b0;
    end else if (!divider_held && cal16 === 1'b1) begin
      fork
        count_edges(theta + ring_freq, ring_freq, tref_ps);
      join_none
    end
  end

  task automatic fail_check(input string message);
    $display("CHECK %s %s FAIL %s", case_name, corner, message);
    case_failures++;
  endtask

  // Check that injection only moves on a falling reference edge
  always @(inj_en)
    if (rst_n === 1'b1 && $realtime != last_fall && cases_run > 0)
      fail_check($sformatf("inj_en changed at %.1f ps, away from a falling edge", $realtime));

  // Distance of a band at mid-scale fine code from the FLL target, in counts of a 16-cycle window
  function automatic real band_distance(input integer band);
    real distance;
    distance = 16.0 * tref_ps * (1.0 / period_ps(band, 64) - divide_ratio / (tref_ps + A_STAR_PS));
    return distance < 0.0 ? -distance : distance;
  endfunction

  // Check the dither and the trim code, the band kept, and the FLL's residual at its exit
  always @(posedge ref_clk) begin
    real    distance;
    real    slip_ps;
    bit     seen [0:7];
    bit     whole;
    integer trim_move;
    #3;
    if (rst_n !== 1'b1) begin
      previous_d = d;
      check_hold = 1'b0;
    end
    if (rst_n === 1'b1 && cases_run > 0) begin
      // A TRIM write by the bench may load any code, once
      trim_move = int'(d) - int'(previous_d);
      if (trim_move != 0 && int'(d) == loaded_d)
        loaded_d = -1;
      else if (trim_move != 0 && (previous_state != LOCKED || (trim_move != 1 && trim_move != -1)))
        fail_check($sformatf("trim code %b after %0d, not one step in LOCKED", d, previous_d));
      previous_d = d;

      // The FTL must hold at the edge that takes the jumped reading. A load at that edge (a band
      // move at the fine rail) is not an integration, so it is left out.
      if (check_hold && (dut.integrator !== held_integrator || f !== held_fine))
        fail_check("the FTL integrated the reading after a skipped pulse");
      check_hold = 1'b0;
      if (jump_cycle && dut.ftl_load !== 1'b1) begin
        held_integrator = dut.integrator;
        held_fine = f;
        check_hold = 1'b1;
      end

      // The trim puts its own code on the three readings about a skipped pulse. The first of
      // them comes a cycle before the skip shows, so the eight codes are judged a cycle late.
      if (inj_en !== 1'b1 && previous_state == LOCKED || jump_cycle) begin
        dither_edges = 0;
      end else if (dut.state == 4'd5 || dut.state == 4'd6) begin
        for (int i = 8; i > 0; i--)
          u_history[i] = u_history[i - 1];
        u_history[0] = u;
        dither_edges++;
        if (dither_edges >= 10) begin
          foreach (seen[i])
            seen[i] = 1'b0;
          for (int i = 1; i <= 8; i++)
            seen[u_history[i]] = 1'b1;
          whole = 1'b1;
          foreach (seen[i])
            whole = whole && seen[i];
          if (!whole)
            fail_check("eight dither steps in a row do not cover all eight codes");
        end
      end else begin
        dither_edges = 0;
        if (previous_state != 4'd5 && previous_state != 4'd6 && u !== 3'd0)
          fail_check($sformatf("dither code %0d outside TRACK and LOCKED", u));
      end

      if (previous_state == BAND && dut.state == GAIN) begin
        distance = band_distance(c);
        for (int side = -1; side <= 1; side += 2)
          if (c + side >= 0 && c + side <= 63 &&
              band_distance(c + side) < distance - BAND_SLACK_COUNTS)
            fail_check($sformatf("BAND kept band %0d, %.1f counts from the target, over band %0d",
                                 c, distance, c + side));
      end

      if (previous_state == FLL && dut.state == INJ) begin
        slip_ps = tref_ps * (divide_ratio / tref_ps - ring_freq) / ring_freq;
        $display("INFO %s FLL exit at %.3f us: c %0d, f %0d, ring %.2f ps slow a cycle, D %0d, KI %0d/2^%0d",
                 case_name, ($realtime - event_time) / 1.0e6, c, dut.fll_code, slip_ps,
                 dut.gain_count, dut.gain_mantissa, dut.gain_shift);
        if (slip_ps <= 0.0)
          fail_check($sformatf("FLL left the ring fast (%.2f ps a cycle)", slip_ps));
        if (perturb_pending) begin
          speed = speed / (1.0 + perturb_counts / (128.0 * tref_ps * ring_freq));
          perturb_pending = 1'b0;
          $display("INFO %s ring moved by %0.0f count of a 128-cycle window", case_name,
                   perturb_counts);
        end
      end
      previous_state = dut.state;
    end
  end

  // Gain that the calibration should give, KI = K N / (16 D) with K = GAIN_TARGET / 256 and D
  // the count difference of the model's ring between the two gain codes
  function automatic real expected_ki();
    real difference;
    difference = GAIN_CYCLES * tref_ps * (1.0 / period_ps(c, GAIN_LOW_CODE) -
                                          1.0 / period_ps(c, GAIN_HIGH_CODE));
    return real'(dut.gain_target) / 256.0 * divide_ratio / (16.0 * difference);
  endfunction

  // Check the integral gain of every FTL step in TRACK. The step at an edge must come from the
  // reading of the pulse one cycle before, in codes of f per LSB of reading.
  always @(posedge ref_clk) begin
    real measured;
    real expected;
    integer reading;
    #3;
    if (gain_watch && dut.state == TRACK && gain_state == TRACK && gain_ones >= 0 &&
        dut.integrator != '0 && dut.integrator != '1) begin
      reading = 2 * gain_ones - 2 * SETPOINT_CODE + 1;
      measured = -(real'(dut.integrator) - real'(gain_integrator)) / 65536.0 / (reading / 2.0);
      expected = expected_ki();
      gain_steps++;
      gain_measured = measured;
      gain_expected = expected;
      if (!gain_missed && (measured > expected * (1.0 + KI_TOLERANCE) ||
                           measured < expected * (1.0 - KI_TOLERANCE))) begin
        gain_missed = 1'b1;
        fail_check($sformatf("FTL step of KI %.5f against K N / (16 D) = %.5f from the model's Kfine",
                             measured, expected));
      end
      if (trace)
        $display("TRACE KI %.5f expected %.5f", measured, expected);
    end
    gain_state = dut.state;
    gain_integrator = dut.integrator;
    gain_ones = tdc_ones;
  end

  // Trace state changes and finished counts
  always @(dut.state)
    if (trace)
      $display("TRACE %.3f us state %0d c %0d f %0d", ($realtime - event_time) / 1.0e6, dut.state,
               c, f);

  always @(posedge ref_clk)
    if (trace && dut.window_done)
      $display("TRACE %.3f us step %0d count %0d c %0d f %0d", ($realtime - event_time) / 1.0e6,
               dut.sequence_control.step, dut.window_count, c, f);

  // Watch for a run of locked cycles with the error near the set-point, passing over the
  // reading after a skipped pulse
  always @(posedge ref_clk) begin
    real centre;
    #4;
    if (watching && !(jump_cycle && status[0] === 1'b1)) begin
      centre = held_error_ps();
      if (status[0] === 1'b1 && tdc_valid && e_tdc_ps >= centre - 1.5 * lsb_ps &&
          e_tdc_ps <= centre + 1.5 * lsb_ps) begin
        if (run_length == 0)
          run_start = $realtime;
        run_length++;
      end else begin
        run_length = 0;
      end
    end
  end

  // Wait for lock held over HOLD_CYCLES, within the limit from the event
  task automatic wait_lock(input string what, output real lock_us);
    real deadline;
    run_length = 0;
    watching = 1'b1;
    deadline = event_time + LOCK_LIMIT_PS + (HOLD_CYCLES + 8) * tref_ps;
    while (run_length < HOLD_CYCLES && $realtime < deadline)
      @(posedge ref_clk);
    #5;
    watching = 1'b0;
    lock_us = (run_start - event_time) / 1.0e6;
    if (run_length < HOLD_CYCLES) begin
      lock_us = -1.0;
      fail_check($sformatf("%s: no lock held for %0d cycles within %.1f us (state %0d, c %0d, f %0d)",
                           what, HOLD_CYCLES, LOCK_LIMIT_PS / 1.0e6, dut.state, c, f));
    end else if (run_start - event_time > LOCK_LIMIT_PS) begin
      fail_check($sformatf("%s: lock after %.3f us", what, lock_us));
    end
  endtask

  task automatic apb_write_ref(input logic [7:0] address, input logic [15:0] data);
    apb_write(address, data);
  endtask

  // Hold lock through the trim, then check where the set-point ended
  task automatic watch_trim(input kind_t kind, input real target_error_ps);
    integer     decisions;
    integer     skips_start;
    integer     cycle;
    integer     last_move;
    logic [5:0] start_code;
    logic [5:0] code;
    logic [15:0] status_word;
    real        start_error_ps;
    real        end_error_ps;
    real        error_sum;
    integer     readings;
    integer     tail_start;

    decisions = kind == TRIM_RETURN ? TRIM_DECISIONS : TRIM_RAIL_DECISIONS;
    skips_start = skips_seen;
    start_code = d;
    code = d;
    last_move = 0;
    start_error_ps = held_error_ps() - target_error_ps;
    error_sum = 0.0;
    readings = 0;
    tail_start = (decisions - 2) * TRIM_DECISION_CYCLES;
    for (cycle = 1; cycle <= decisions * TRIM_DECISION_CYCLES; cycle++) begin
      @(posedge ref_clk);
      #5;

      // Average e over the last two decisions, leaving out the reading after each skip
      if (cycle > tail_start && tdc_valid && !jump_cycle) begin
        error_sum += e_tdc_ps - target_error_ps;
        readings++;
      end
      if (status[0] !== 1'b1 || dut.state != LOCKED) begin
        fail_check($sformatf("lock lost %0d cycles into the trim (state %0d, d %0d)", cycle,
                             dut.state, d));
        return;
      end
      if (d !== code) begin
        code = d;
        last_move = cycle;
        $display("INFO %s d %0d at %.2f us into the trim, held e %.2f ps from A = %.1f ps",
                 case_name, d, cycle * tref_ps / 1.0e6, held_error_ps() - target_error_ps,
                 A_STAR_PS);
      end
      if (kind == TRIM_RAIL && dut.sequence_control.trim_fail === 1'b1)
        break;
    end
    $display("INFO %s trim from d %0d to %0d, last step %.2f us into the trim, %0d skips: held e %.2f ps from A = %.1f ps at the start, %.2f ps at the end",
             case_name, start_code, d, last_move * tref_ps / 1.0e6, skips_seen - skips_start,
             start_error_ps, A_STAR_PS, held_error_ps() - target_error_ps);

    apb_read(STATUS, status_word);
    if (kind == TRIM_RETURN) begin
      if (readings == 0)
        fail_check("no reading in the last two decisions of the trim");
      end_error_ps = readings > 0 ? error_sum / readings : 1.0e9;
      $display("INFO %s mean e over the last two decisions %.2f ps from A = %.1f ps", case_name,
               end_error_ps, A_STAR_PS);
      if (status_word[2] !== 1'b0)
        fail_check("trim_fail set while the set-point was in reach");
      if (end_error_ps > trim_step_ps || end_error_ps < -trim_step_ps)
        fail_check($sformatf("held e %.2f ps from A = %.1f ps after the trim, over one step (%.2f ps)",
                             end_error_ps, A_STAR_PS, trim_step_ps));

      // A settled trim must stop skipping pulses
      if (status_word[3] !== 1'b1) begin
        fail_check($sformatf("trim not settled after %0d decisions (STATUS %h)", decisions,
                             status_word));
        return;
      end
      skips_start = skips_seen;
      repeat (TRIM_DECISION_CYCLES) begin
        @(posedge ref_clk);
        #5;
        if (skips_seen != skips_start) begin
          fail_check($sformatf("%0d skips after the trim settled", skips_seen - skips_start));
          return;
        end
      end
      return;
    end

    // The rail case must flag, park d at 0 and stop skipping, with lock held
    if (status_word[2] !== 1'b1 || d !== 6'd0) begin
      fail_check($sformatf("trim out of range without trim_fail and d at 0 (STATUS %h, d %0d)",
                           status_word, d));
      return;
    end
    skips_start = skips_seen;
    repeat (TRIM_DECISION_CYCLES) begin
      @(posedge ref_clk);
      #5;
      if (status[0] !== 1'b1 || dut.state != LOCKED || d !== 6'd0 || skips_seen != skips_start) begin
        fail_check($sformatf("after trim_fail: locked %b, state %0d, d %0d, %0d more skips",
                             status[0], dut.state, d, skips_seen - skips_start));
        return;
      end
    end
  endtask

  // Run one case from reset
  task automatic run_case(input string name, input kind_t kind, input integer ratio,
                          input real fref_mhz, input real start_ps, input real dco_speed);
    real lock_us;
    real relock_us;
    real shown_us;
    real nominal_lsb_ps;
    real target_error_ps;
    logic [5:0] parked_c;
    logic [6:0] parked_f;
    string verdict;

    if (only != "" && name != only)
      return;
    case_name = name;
    case_kind = kind;
    case_failures = 0;
    speed = dco_speed;
    drift = 0.0;
    start_e_ps = start_ps;
    perturb_pending = kind == FLL_FAST || kind == FLL_SLOW;
    perturb_counts = kind == FLL_FAST ? 1.0 : -1.0;
    lock_us = -1.0;
    relock_us = -1.0;

    // Move the TDC boundary so that the loop holds e late of the target by the case's amount
    boundary_shift_ps = 0.0;
    if (kind == TRIM_RETURN || kind == TRIM_RAIL) begin
      nominal_lsb_ps = lsb_over_stage * 1.0e6 / (10.0 * ratio * fref_mhz);
      target_error_ps = error_for_advance(A_STAR_PS);
      boundary_shift_ps = target_error_ps + nominal_lsb_ps * 7.0 / 16.0 - e_star_ps +
                          (kind == TRIM_RETURN ? TRIM_MOVE_PS : TRIM_RAIL_PS);
      if (kind == TRIM_RAIL)
        boundary_shift_ps -= (TRIM_RAIL_START - 32.0) * trim_step_ps;
    end

    // Reset with the new reference
    rst_n = 1'b0;
    tref_ps = 1.0e6 / fref_mhz;
    repeat (3) @(posedge ref_clk);
    cases_run++;
    #(tref_ps / 4.0) rst_n = 1'b1;
    event_time = $realtime;
    if (ratio != 16)
      apb_write_ref(8'h0C, 16'(ratio));
    if (kind == TRIM_RAIL) begin
      loaded_d = TRIM_RAIL_START;
      apb_write_ref(TRIM, 16'(TRIM_RAIL_START));
    end

    if (kind == RESET_MID) begin
      wait (dut.state == GAIN);
      repeat (20) @(posedge ref_clk);
      #(tref_ps / 3.0) rst_n = 1'b0;
      repeat (2) @(posedge ref_clk);
      #(tref_ps / 4.0) rst_n = 1'b1;
      event_time = $realtime;
      $display("INFO %s reset again during GAIN", name);
    end

    if (kind == CAL_FAIL) begin
      fail_cases++;
      while (status[1] !== 1'b1 && $realtime < event_time + LOCK_LIMIT_PS)
        @(posedge ref_clk);
      lock_us = ($realtime - event_time) / 1.0e6;
      if (status[1] !== 1'b1) begin
        fail_check("cal_fail never set");
      end else begin
        repeat (2) @(posedge ref_clk);
        parked_c = c;
        parked_f = f;
        repeat (FAIL_CYCLES) begin
          @(posedge ref_clk);
          #5;
          if (inj_en !== 1'b0 || c !== parked_c || f !== parked_f || dut.state != FAIL ||
              status !== 2'b10) begin
            fail_check($sformatf("cal_fail without parked codes and injection off (c %0d, f %0d, inj_en %b)",
                                 c, f, inj_en));
            break;
          end
        end
        if (case_failures == 0)
          fail_flagged++;
      end
    end else begin
      gain_watch = 1'b1;
      gain_steps = 0;
      gain_missed = 1'b0;
      wait_lock("cold start", lock_us);
      gain_watch = 1'b0;
      if (gain_steps == 0)
        fail_check("no FTL step in TRACK to check the gain on");
      else
        $display("INFO %s KI %.5f in %0d FTL steps, K N / (16 D) %.5f (%+.1f %%)", name,
                 gain_measured, gain_steps, gain_expected,
                 100.0 * (gain_measured / gain_expected - 1.0));
      if (kind == N_WRITE && lock_us >= 0.0) begin
        apb_write_ref(8'h0C, 16'(ratio + 1));
        event_time = $realtime;
        wait_lock("relock after a write of N", relock_us);
      end
      if (kind == DRIFT && lock_us >= 0.0) begin
        parked_c = c;
        drift = DRIFT_PER_CYCLE;
        event_time = $realtime;
        while (c == parked_c && $realtime < event_time + DRIFT_LIMIT_PS)
          @(posedge ref_clk);
        drift = 0.0;
        if (c == parked_c) begin
          fail_check($sformatf("band %0d kept while the ring drifted %.1f %% slow", c,
                               (speed - 1.0) * 100.0));
        end else begin
          $display("INFO %s band %0d to %0d after %.3f us of drift", name, parked_c, c,
                   ($realtime - event_time) / 1.0e6);
          if (c != parked_c - 6'd1)
            fail_check($sformatf("the rail moved band %0d to %0d, not to its faster neighbour",
                                 parked_c, c));
          event_time = $realtime;
          wait_lock("relock after a move to the neighbouring band", relock_us);
        end
      end
      if ((kind == TRIM_RETURN || kind == TRIM_RAIL) && lock_us >= 0.0)
        watch_trim(kind, target_error_ps);
      if ((kind == JUMP_EARLY || kind == JUMP_LATE) && lock_us >= 0.0) begin
        // Jump well clear of the trim's next skip, so that every saturated reading counts
        for (int waited = 0; waited < 128 && !jump_cycle; waited++)
          @(posedge ref_clk);
        repeat (8) @(posedge ref_clk);
        #10 theta = theta + (kind == JUMP_EARLY ? -0.5 : 0.5);
        event_time = $realtime;
        wait_lock("recovery from a jump of half a DCO period", relock_us);
      end
    end

    shown_us = relock_us >= 0.0 ? relock_us : lock_us;
    verdict = case_failures == 0 ? "PASS" : "FAIL";
    $display("CASE %s %s %.3f %s", name, corner, shown_us, verdict);
    failures += case_failures;
  endtask

  initial begin
    string  path;
    real    target_period;
    real    band_position;
    real    phases [0:7];
    integer ratios [0:2];

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ERROR no +params=FILE given");
    read_parameters(path);
    void'($value$plusargs("only=%s", only));
    trace = $test$plusargs("trace");

    // Start phases as a fraction of the period, and one just after p1 has fallen
    phases = '{-0.495, -0.375, -0.25, -0.125, 0.125, 0.25, 0.375, 0.0};
    ratios = '{13, 16, 19};
    $display("CASES 40");

    foreach (ratios[r])
      for (int p = 0; p < 8; p++)
        run_case($sformatf("cold_n%0d_phase%0d", ratios[r], p), COLD, ratios[r], NOMINAL_FREF_MHZ,
                 p == 7 ? -1.0 : phases[p] * 1.0e6 / (NOMINAL_FREF_MHZ * ratios[r]), 1.0);

    run_case("fll_one_count_fast", FLL_FAST, 16, NOMINAL_FREF_MHZ, -0.25 * 250.0, 1.0);
    run_case("fll_one_count_slow", FLL_SLOW, 16, NOMINAL_FREF_MHZ, -0.25 * 250.0, 1.0);

    // Move the target across one band step at mid-scale fine code
    target_period = 1.0e6 / (16.0 * NOMINAL_FREF_MHZ) * (1.0 + 4.5e-6 * NOMINAL_FREF_MHZ);
    band_position = $floor((target_period - t0_ps - 64.0 * tf_ps) / tc_ps);
    for (int step = 0; step < 5; step++)
      run_case($sformatf("band_step_%0d", step), COLD, 16, NOMINAL_FREF_MHZ, 20.0,
               target_period / (t0_ps + (band_position + step / 5.0) * tc_ps + 64.0 * tf_ps));

    run_case("above_top_band", CAL_FAIL, 31, 270.0, 0.0, 1.0);
    run_case("below_bottom_band", CAL_FAIL, 8, 125.0, 0.0, 1.0);
    run_case("write_n_while_locked", N_WRITE, 16, NOMINAL_FREF_MHZ, 10.0, 1.0);
    run_case("phase_jump_early", JUMP_EARLY, 16, NOMINAL_FREF_MHZ, 10.0, 1.0);
    run_case("phase_jump_late", JUMP_LATE, 16, NOMINAL_FREF_MHZ, 10.0, 1.0);
    run_case("reset_during_gain", RESET_MID, 16, NOMINAL_FREF_MHZ, 30.0, 1.0);
    run_case("drift_to_fine_rail", DRIFT, 16, NOMINAL_FREF_MHZ, 30.0, 1.0);
    run_case("trim_setpoint_late", TRIM_RETURN, 16, NOMINAL_FREF_MHZ, 10.0, 1.0);
    run_case("trim_out_of_range", TRIM_RAIL, 16, NOMINAL_FREF_MHZ, 10.0, 1.0);

    $display("RESULT %s failures %0d cal_fail_cases %0d cal_fail_flagged %0d", corner, failures,
             fail_cases, fail_flagged);
    $finish;
  end

endmodule
