// Calibrating sequencer
`timescale 1ps/1ps

module sequencer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              stop,
  input  logic              calibrate,
  input  logic              ndiv_written,

  input  logic [5:0]        coarse_preset,
  input  logic [6:0]        fine_preset,
  input  logic [4:0]        ndiv,
  input  logic [7:0]        pullin,
  input  logic [15:0]       gain_target,
  input  logic [7:0]        fll_slow,
  input  logic [7:0]        inj_slow,
  input  logic              trim_enable,
  input  logic              trim_load,
  input  logic [5:0]        trim_preset,
  input  logic              trim_restart,
  input  logic [6:0]        trim_target,
  input  logic [3:0]        trim_interval,
  input  logic [3:0]        trim_rounds,

  input  logic [3:0]        k,
  input  logic signed [4:0] r2,
  input  logic [6:0]        f,

  output logic              count_go,
  output logic [7:0]        count_length,
  input  logic              count_done,
  input  logic              count_open_next,
  output logic              band_settling,
  input  logic [15:0]       count,

  output logic [3:0]        state,
  output logic [1:0]        attempts,
  output logic [5:0]        coarse,
  output logic [6:0]        ftl_preset,
  output logic              ftl_load,
  output logic              ftl_enable,
  output logic              inj_request,
  output logic              div_hold,
  output logic              cal16,
  output logic              ce,
  output logic              ftl_gains_load,
  output logic              dither_run,
  output logic [2:0]        dither_phase,
  output logic              locked,
  output logic              cal_fail,
  output logic              preset_mode,
  output logic [4:0]        gain_mantissa,
  output logic [3:0]        gain_shift,
  output logic [15:0]       gain_count,
  output logic [6:0]        fll_code,
  output logic [6:0]        inj_code,
  output logic [5:0]        trim_code,
  output logic              trim_fail,
  output logic              trim_settled,
  output logic              trim_dither_hold,
  output logic [2:0]        trim_dither
);

  typedef enum logic [3:0] {
    RESET  = 4'd0,
    BAND   = 4'd1,
    GAIN   = 4'd2,
    FLL    = 4'd3,
    INJ    = 4'd4,
    TRACK  = 4'd5,
    LOCKED = 4'd6,
    FAIL   = 4'd7
  } state_t;

  typedef enum logic [3:0] {
    WARM_UP     = 4'd0,
    SEARCH      = 4'd1,
    THIS_BAND   = 4'd2,
    NEIGHBOUR   = 4'd3,
    END_BAND    = 4'd4,
    GAIN_LOW    = 4'd5,
    GAIN_HIGH   = 4'd6,
    GAIN_DIVIDE = 4'd7,
    INTERPOLATE = 4'd8,
    FLL_WINDOW  = 4'd9,
    FLL_CORRECT = 4'd10,
    INJ_CODE    = 4'd11,
    FLL_ACCEPT  = 4'd12
  } step_t;

  localparam logic [7:0] WARM_UP_CYCLES = 8'd8;
  localparam logic [7:0] BAND_CYCLES    = 8'd16;
  localparam logic [7:0] GAIN_CYCLES    = 8'd96;
  localparam logic [7:0] FLL_CYCLES     = 8'd128;
  localparam logic [6:0] GAIN_LOW_CODE  = 7'd16;
  localparam logic [6:0] GAIN_HIGH_CODE = 7'd112;
  localparam logic [6:0] MID_CODE       = 7'd64;
  localparam logic [2:0] FLL_WINDOWS    = 3'd4;
  localparam int         SETTLE         = 2;
  localparam int         TRACK_MAX      = 128;
  localparam int         LOCK_PERIODS   = 4;
  localparam int         SATURATE_LIMIT = 4;
  localparam int         RAIL_CYCLES    = 8;
  localparam int         TRIES          = 3;
  // Cycles from a band change to a count, over five time constants of the held coarse plates
  localparam int         BAND_SETTLE    = 7;

  state_t             current;
  state_t             current_next;
  logic [5:0]         band_next;
  logic               preset_next;
  logic [5:0]         coarse_next;
  logic [5:0]         coarse_before;
  logic [2:0]         band_age;
  step_t              step;
  logic               waiting;
  logic [5:0]         band;
  logic [5:0]         band_mask;
  logic [5:0]         neighbour;
  logic [15:0]        band_count;
  logic               band_known;
  logic [15:0]        slow_count;
  logic               rail_high;
  logic [15:0]        gain_low_count;
  logic [6:0]         code;
  logic [2:0]         fll_windows;
  logic               railed;

  logic [8:0]         cycle_count;
  logic signed [8:0]  period_sum;
  logic [2:0]         good_periods;
  logic [15:0]        saturate_history;
  logic [3:0]         rail_run;

  logic               divide_go;
  logic [27:0]        divide_numerator;
  logic [17:0]        divide_denominator;
  logic               divide_negative;
  logic               divide_done;
  logic [27:0]        divide_quotient;
  logic signed [28:0] rounded;

  logic [12:0]        fll_shortfall;
  logic [12:0]        inj_shortfall;
  logic [15:0]        target_band;
  logic [15:0]        target_gain;
  logic [20:0]        gain_product;
  logic [24:0]        gain_numerator;
  logic [15:0]        target_fll;
  logic [15:0]        target_inj;
  logic signed [21:0] error;
  logic signed [21:0] error_band;
  logic signed [21:0] error_slow;
  logic               count_fast;
  logic               fll_near;
  logic [4:0]         pick_mantissa;
  logic [3:0]         pick_shift;
  logic               pick_found;
  logic signed [8:0]  period_total;
  logic               period_good;
  logic               lock_reached;
  logic [16:0]        saturate_next;
  logic [4:0]         saturate_count;
  logic               lock_lost;
  logic               on_rail;
  logic               rail_reached;
  logic               track_timeout;
  logic               trim_run;
  logic               skip_pulse;
  logic               pulse_missed;
  logic               jump_reading;
  logic               recovering;
  logic               jump_seen;

  // Two quotient bits a cycle, because four chained subtracts missed setup at the slow corner
  divide #(.NUM(28), .DEN(18), .STEP_BITS(2)) divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .go          (divide_go),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (divide_quotient)
  );

  // Trim the set-point in LOCKED after a calibration
  assign trim_run = current == LOCKED && !preset_mode && trim_enable;

  setpoint_trim trim (
    .clk          (clk),
    .rst_n        (rst_n),
    .run          (trim_run),
    .load         (trim_load),
    .load_code    (trim_preset),
    .restart      (trim_restart),
    .dither_phase (dither_phase),
    .reading      (r2),
    .target       (trim_target),
    .interval     (trim_interval),
    .rounds       (trim_rounds),
    .skip_pulse   (skip_pulse),
    .pulse_missed (pulse_missed),
    .jump_reading (jump_reading),
    .recovering   (recovering),
    .dither_hold  (trim_dither_hold),
    .dither_code  (trim_dither),
    .code         (trim_code),
    .fail         (trim_fail),
    .settled      (trim_settled)
  );

  // Target count in sixteenths of a divider edge, W N (1 - slow / 2^16)
  function automatic logic [15:0] target(input logic [7:0] window, input logic [4:0] ratio,
                                         input logic [12:0] ratio_slow);
    logic [11:0] cycles;
    logic [20:0] shortfall;
    cycles    = 12'(window) * 12'(ratio);
    shortfall = 21'(window) * 21'(ratio_slow);
    return {cycles, 4'b0} - 16'(shortfall >> 12);
  endfunction

  function automatic logic signed [21:0] count_error(input logic [15:0] edges,
                                                     input logic [15:0] aim);
    return $signed({2'b0, edges, 4'b0}) - $signed({6'b0, aim});
  endfunction

  function automatic logic [21:0] magnitude(input logic signed [21:0] value);
    return value < 0 ? 22'(-value) : 22'(value);
  endfunction

  function automatic logic [6:0] clamp_code(input logic signed [28:0] value);
    return value < 0 ? 7'd0 : value > 127 ? 7'd127 : value[6:0];
  endfunction

  // The loop gain is g = KI Kfine Tref / (f LSB), and D counts Kfine while f = N fref, so KI
  // goes as N / D to hold g at every N: KI = GAIN_TARGET N / (4096 D), which is GAIN_TARGET /
  // (256 D) at N = 16. The product saturates for a GAIN_TARGET over 2^20 / N.
  assign gain_product   = 21'(gain_target) * 21'(ndiv);
  assign gain_numerator = gain_product[20] ? 25'h0ff_ffff : 25'({gain_product[19:0], 4'b0});

  // Compare the count with its target
  assign fll_shortfall = 13'(ndiv) * 13'(fll_slow);
  assign inj_shortfall = 13'(ndiv) * 13'(inj_slow);
  assign target_band   = target(BAND_CYCLES, ndiv, fll_shortfall);
  assign target_gain   = target(GAIN_CYCLES, ndiv, fll_shortfall);
  assign target_fll    = target(FLL_CYCLES, ndiv, fll_shortfall);
  assign target_inj    = target(FLL_CYCLES, ndiv, inj_shortfall);
  assign error        = count_error(count, step == FLL_WINDOW ? target_fll : target_band);
  assign count_fast   = error >= 0;
  // The correction 9 e / (2 D) rounds to at most two codes. A window counts the ring to one
  // count, about one code at N = 19, so a closer exit is met or missed by the ring's phase at the
  // window's edges; two codes of linear correction from a near count are as good as one.
  assign fll_near     = 26'(9) * 26'(magnitude(error)) < 26'(5) * 26'(gain_count);
  assign error_band   = count_error(band_count, target_band);
  assign error_slow   = count_error(slow_count, target_band);

  // Apply the sign of a rounded division
  assign rounded = divide_negative ? -$signed({1'b0, divide_quotient}) :
                                     $signed({1'b0, divide_quotient});

  // Pick the smallest shift whose rounded mantissa lies in 16 to 31
  // The mantissa reaches 16 once the quotient reaches 31 << (15 - shift), and it is then at most
  // 31 at every shift but 0, so constant compares find the shift and one adder rounds.
  always_comb begin
    pick_found = 1'b0;
    pick_shift = '0;
    for (int shift = 15; shift >= 0; shift--)
      if (divide_quotient >= (28'd31 << (15 - shift))) begin
        pick_found = 1'b1;
        pick_shift = 4'(shift);
      end
    if (pick_shift == 4'd0 && divide_quotient >= (28'd1 << 21) - (28'd1 << 15))
      pick_found = 1'b0;
    pick_mantissa = pick_found ?
                    5'((divide_quotient + (28'd1 << (15 - pick_shift))) >> (16 - pick_shift)) :
                    5'd0;
    if (!pick_found)
      pick_shift = '0;
  end

  // Judge lock on the mean reading of each dither period
  assign period_total = period_sum + 9'(r2);
  assign period_good  = period_total >= -9'sd8 && period_total <= 9'sd8;
  assign lock_reached = current == TRACK && dither_phase == 3'd7 && period_good &&
                        good_periods == 3'(LOCK_PERIODS - 1);

  // Count TDC saturation over the last 16 readings, leaving out the two after a skipped pulse.
  // The reading comes registered, so they arrive a cycle after the trim's flags.
  assign saturate_next = {saturate_history, (k == 4'd0 || k == 4'd8) && !jump_reading &&
                                            !jump_seen};

  always_comb begin
    saturate_count = '0;
    for (int i = 0; i < 16; i++)
      saturate_count = saturate_count + 5'(saturate_next[i]);
  end

  assign lock_lost     = current == LOCKED && saturate_count >= 5'(SATURATE_LIMIT);
  assign on_rail       = f == 7'd0 || f == 7'd127;
  assign rail_reached  = on_rail && rail_run == 4'(RAIL_CYCLES - 1) && !preset_mode;
  assign track_timeout = current == TRACK && cycle_count == 9'(TRACK_MAX - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current            <= RESET;
      step               <= WARM_UP;
      waiting            <= 1'b0;
      band               <= 6'd32;
      band_mask          <= 6'd32;
      neighbour          <= '0;
      band_count         <= '0;
      band_known         <= 1'b0;
      slow_count         <= '0;
      rail_high          <= 1'b0;
      gain_low_count     <= '0;
      gain_count         <= '0;
      gain_mantissa      <= 5'd21;
      gain_shift         <= 4'd6;
      code               <= MID_CODE;
      fll_code           <= MID_CODE;
      inj_code           <= MID_CODE;
      fll_windows        <= '0;
      railed             <= 1'b0;
      attempts           <= '0;
      preset_mode        <= 1'b0;
      cycle_count        <= '0;
      period_sum         <= '0;
      good_periods       <= '0;
      dither_phase       <= '0;
      saturate_history   <= '0;
      rail_run           <= '0;
      count_go           <= 1'b0;
      count_length       <= '0;
      divide_go          <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
      divide_negative    <= 1'b0;
      locked             <= 1'b0;
      cal_fail           <= 1'b0;
      coarse             <= 6'd32;
      cal16              <= 1'b0;
      ce                 <= 1'b1;
      coarse_before      <= 6'd32;
      jump_seen          <= 1'b0;
      band_age           <= '0;
      current_next = RESET;
      band_next    = 6'd32;
      preset_next  = 1'b0;
      coarse_next  = 6'd32;
    end else begin
      // Work out the state, band and preset mode in blocking variables, so that the outputs into
      // the ring domain can be registered from the same next state
      current_next = current;
      band_next    = band;
      preset_next  = preset_mode;
      count_go  <= 1'b0;
      divide_go <= 1'b0;

      // Count cycles in the state
      if (cycle_count != '1)
        cycle_count <= cycle_count + 1'b1;

      // Step the dither and its period sums
      if (current == TRACK || current == LOCKED) begin
        dither_phase <= dither_phase + 3'd1;
        if (dither_phase == 3'd7) begin
          period_sum   <= '0;
          good_periods <= period_good ? good_periods + 3'd1 : '0;
        end else begin
          period_sum <= period_total;
        end
        rail_run <= on_rail ? rail_run + 4'd1 : '0;
      end else begin
        dither_phase <= '0;
        period_sum   <= '0;
        good_periods <= '0;
        rail_run     <= '0;
      end
      saturate_history <= current == LOCKED ? saturate_next[15:0] : '0;
      jump_seen        <= jump_reading;

      case (current)
        // Calibrate after a reset, but stay parked after a stop
        RESET:
          if (cycle_count == 9'd1 && !preset_mode)
            begin_band();

        BAND, GAIN, FLL:
          if (waiting && count_done) begin
            waiting <= 1'b0;
            counted();
          end else if (waiting && divide_done) begin
            waiting <= 1'b0;
            divided();
          end

        INJ:
          if (cycle_count == {1'b0, pullin} + 9'(SETTLE)) begin
            current_next = TRACK;
            cycle_count <= '0;
          end

        TRACK:
          if (lock_reached) begin
            current_next = LOCKED;
            attempts <= '0;
            railed   <= 1'b0;
            locked   <= 1'b1;
          end else if (rail_reached) begin
            rail_move(f == 7'd127);
          end else if (track_timeout) begin
            fail_attempt();
            if (attempts != 2'(TRIES - 1)) begin
              if (preset_mode)
                enter_inj();
              else
                begin_fll(fll_code, 1'b1);
            end
          end

        LOCKED:
          if (lock_lost || rail_reached) begin
            locked <= 1'b0;
            if (rail_reached)
              rail_move(f == 7'd127);
            else if (preset_mode)
              enter_inj();
            else
              begin_fll(fll_code, 1'b1);
          end

        default: ;
      endcase

      // Commands override the sequence, and a new divide ratio calibrates unless parked
      if ((calibrate || (ndiv_written && current != RESET)) && !stop) begin
        attempts <= '0;
        railed   <= 1'b0;
        begin_band();
      end
      if (start && !stop) begin
        preset_next = 1'b1;
        attempts    <= '0;
        railed      <= 1'b0;
        cal_fail    <= 1'b0;
        enter_inj();
      end
      if (stop) begin
        current_next = RESET;
        cycle_count <= '0;
        waiting     <= 1'b0;
        locked      <= 1'b0;
        cal_fail    <= 1'b0;
        preset_next = 1'b1;
      end

      // Register the state and the outputs into the ring domain from the same next state
      current     <= current_next;
      band        <= band_next;
      preset_mode <= preset_next;
      coarse_next = (current_next == RESET || preset_next) ? coarse_preset : band_next;
      coarse      <= coarse_next;
      cal16       <= current_next == BAND || current_next == GAIN || current_next == FLL;
      ce          <= current_next == BAND || current_next == GAIN || current_next == FLL ?
                     count_open_next : 1'b1;

      // Time the coarse code since it last moved. The move is seen a cycle late, off the flop
      // rather than the next-state logic, for setup. The window's start cycle covers it.
      coarse_before <= coarse;
      if (coarse != coarse_before)
        band_age <= '0;
      else if (band_age != '1)
        band_age <= band_age + 3'd1;
    end

  // Open a count window at the present codes
  task automatic open_window(input logic [7:0] length);
    count_go     <= 1'b1;
    count_length <= length;
    waiting      <= 1'b1;
  endtask

  // Start round(a / b) for b > 0, or floor(a / b) without rounding
  task automatic start_divide(input logic signed [24:0] a, input logic [15:0] b,
                              input logic rounding);
    logic [24:0] size;
    size = a < 0 ? 25'(-a) : 25'(a);
    divide_go       <= 1'b1;
    divide_negative <= a < 0;
    if (rounding) begin
      divide_numerator   <= 28'({size, 1'b0}) + 28'(b);
      divide_denominator <= {1'b0, b, 1'b0};
    end else begin
      divide_numerator   <= 28'(size);
      divide_denominator <= 18'(b);
    end
    waiting <= 1'b1;
  endtask

  task automatic begin_band();
    current_next = BAND;
    step        <= WARM_UP;
    cycle_count <= '0;
    preset_next = 1'b0;
    locked      <= 1'b0;
    cal_fail    <= 1'b0;
    band_next = 6'd32;
    band_mask   <= 6'd32;
    band_known  <= 1'b0;
    code        <= MID_CODE;
    open_window(WARM_UP_CYCLES);
  endtask

  task automatic begin_fll(input logic [6:0] start_code, input logic warm_up);
    current_next = FLL;
    cycle_count <= '0;
    code        <= start_code;
    fll_windows <= '0;
    if (warm_up) begin
      step <= WARM_UP;
      open_window(WARM_UP_CYCLES);
    end else begin
      step <= FLL_WINDOW;
      open_window(FLL_CYCLES);
    end
  endtask

  task automatic enter_inj();
    current_next = INJ;
    cycle_count <= '0;
    waiting     <= 1'b0;
    locked      <= 1'b0;
  endtask

  task automatic enter_fail();
    current_next = FAIL;
    waiting  <= 1'b0;
    locked   <= 1'b0;
    cal_fail <= 1'b1;
  endtask

  // A failed FLL or TRACK attempt; the third one ends in FAIL
  task automatic fail_attempt();
    if (attempts == 2'(TRIES - 1))
      enter_fail();
    attempts <= attempts + 2'd1;
  endtask

  // A fine rail moves one band; a second one in a row searches again
  task automatic rail_move(input logic too_fast);
    locked <= 1'b0;
    if (railed || (too_fast && band == 6'd63) || (!too_fast && band == 6'd0)) begin
      fail_attempt();
      if (attempts != 2'(TRIES - 1)) begin
        current_next = BAND;
        step        <= WARM_UP;
        cycle_count <= '0;
        band_next = 6'd32;
        band_mask   <= 6'd32;
        band_known  <= 1'b0;
        code        <= MID_CODE;
        open_window(WARM_UP_CYCLES);
      end
    end else begin
      railed <= 1'b1;
      band_next = too_fast ? band + 6'd1 : band - 6'd1;
      begin_fll(MID_CODE, current != FLL);
    end
  endtask

  // Act on a finished count
  task automatic counted();
    case (step)
      WARM_UP:
        if (current == FLL) begin
          step <= FLL_WINDOW;
          open_window(FLL_CYCLES);
        end else begin
          step <= SEARCH;
          band_next = band_mask;
          open_window(BAND_CYCLES);
        end

      // Keep a bit while the ring is still at or above the target
      SEARCH: begin
        if (count_fast) begin
          band_count <= count;
          band_known <= 1'b1;
        end
        band_mask <= band_mask >> 1;
        if (band_mask != 6'd1) begin
          band_next = (count_fast ? band : band & ~band_mask) | (band_mask >> 1);
          open_window(BAND_CYCLES);
        end else if (count_fast && band == 6'd63) begin
          end_band(1'b1);
        end else if (count_fast) begin
          step      <= NEIGHBOUR;
          neighbour <= band;
          band_next = band + 6'd1;
          open_window(BAND_CYCLES);
        end else if (band_known) begin
          slow_count <= count;
          band_next = magnitude(error) < magnitude(error_band) ? band : band & ~6'd1;
          begin_gain();
        end else begin
          slow_count <= count;
          step       <= THIS_BAND;
          band_next = band & ~6'd1;
          open_window(BAND_CYCLES);
        end
      end

      // Band 0 had not been counted, and band 1 was slow
      THIS_BAND:
        if (count_fast) begin
          band_next = magnitude(error_slow) < magnitude(error) ? 6'd1 : 6'd0;
          begin_gain();
        end else begin
          end_band(1'b0);
        end

      // Keep the nearer of the two bands
      NEIGHBOUR: begin
        if (magnitude(error) >= magnitude(error_band))
          band_next = neighbour;
        begin_gain();
      end

      END_BAND:
        if (rail_high ? error > 0 : error < 0)
          enter_fail();
        else
          begin_gain();

      GAIN_LOW: begin
        gain_low_count <= count;
        step           <= GAIN_HIGH;
        code           <= GAIN_HIGH_CODE;
        open_window(GAIN_CYCLES);
      end

      // D = C(16) - C(112), then KI = GAIN_TARGET N / (4096 D) as mantissa and shift
      GAIN_HIGH: begin
        gain_count <= gain_low_count - count;
        if ($signed(gain_low_count - count) <= 0) begin
          enter_fail();
        end else begin
          step <= GAIN_DIVIDE;
          start_divide(gain_numerator, gain_low_count - count, 1'b0);
        end
      end

      // Check the ring against the target and correct the code by the measured gain
      FLL_WINDOW:
        if (fll_near) begin
          step <= FLL_ACCEPT;
          start_divide(25'(9 * error), {gain_count[14:0], 1'b0}, 1'b1);
        end else if ((code == 7'd127 && count_fast) || (code == 7'd0 && !count_fast)) begin
          rail_move(count_fast);
        end else begin
          if (fll_windows == FLL_WINDOWS - 3'd1) begin
            fail_attempt();
            fll_windows <= '0;
          end else begin
            fll_windows <= fll_windows + 3'd1;
          end
          if (fll_windows != FLL_WINDOWS - 3'd1 || attempts != 2'(TRIES - 1)) begin
            step <= FLL_CORRECT;
            start_divide(25'(9 * error), {gain_count[14:0], 1'b0}, 1'b1);
          end
        end

      default: ;
    endcase
  endtask

  // Count an end band once more at its far fine rail
  task automatic end_band(input logic high);
    step      <= END_BAND;
    rail_high <= high;
    code      <= high ? 7'd127 : 7'd0;
    open_window(BAND_CYCLES);
  endtask

  task automatic begin_gain();
    current_next = GAIN;
    cycle_count <= '0;
    step        <= GAIN_LOW;
    code        <= GAIN_LOW_CODE;
    open_window(GAIN_CYCLES);
  endtask

  // Act on a finished division
  task automatic divided();
    case (step)
      GAIN_DIVIDE:
        if (!pick_found) begin
          enter_fail();
        end else begin
          gain_mantissa <= pick_mantissa;
          gain_shift    <= pick_shift;
          step          <= INTERPOLATE;
          start_divide(25'(6 * count_error(gain_low_count, target_gain)), gain_count, 1'b1);
        end

      // Interpolate from the low gain count to the FLL target
      INTERPOLATE:
        begin_fll(clamp_code(29'(GAIN_LOW_CODE) + rounded), 1'b0);

      // Step the code by the correction, at least one code towards the target
      FLL_CORRECT: begin
        logic signed [28:0] delta;
        delta = rounded != 0 ? rounded : count_fast ? 29'sd1 : -29'sd1;
        code <= clamp_code($signed({22'b0, code}) + delta);
        step <= FLL_WINDOW;
        open_window(FLL_CYCLES);
      end

      // Keep the corrected code for TRACK, then find the pull-in code from the same count
      FLL_ACCEPT: begin
        fll_code <= clamp_code($signed({22'b0, code}) + rounded);
        step     <= INJ_CODE;
        start_divide(25'(9 * count_error(count, target_inj)), {gain_count[14:0], 1'b0}, 1'b1);
      end

      // Hold the ring an absolute INJ_SLOW slow through pull-in
      INJ_CODE: begin
        inj_code <= clamp_code($signed({22'b0, code}) + rounded);
        enter_inj();
      end

      default: ;
    endcase
  endtask

  // Hold a count window shut until the coarse code has stood still long enough
  assign band_settling = band_age < 3'(BAND_SETTLE - 2);

  // Drive the loop
  assign state        = current;
  assign inj_request  = current == INJ || current == TRACK || (current == LOCKED && !skip_pulse);
  assign div_hold     = !((current == INJ && cycle_count >= {1'b0, pullin}) ||
                          current == BAND || current == GAIN || current == FLL ||
                          current == TRACK || current == LOCKED);
  assign dither_run   = current == TRACK || current == LOCKED;
  assign ftl_enable   = current == TRACK || (current == LOCKED && !skip_pulse && !pulse_missed &&
                                            !jump_reading && !recovering);
  assign ftl_load     = !(current == TRACK || current == LOCKED || current == FAIL) ||
                        (current == INJ && cycle_count == {1'b0, pullin} + 9'(SETTLE));
  assign ftl_preset   = current == RESET ? fine_preset :
                        current == INJ ? (cycle_count == {1'b0, pullin} + 9'(SETTLE) ?
                                          (preset_mode ? fine_preset : fll_code) :
                                          (preset_mode ? fine_preset : inj_code)) :
                        code;

  // Load the FTL's gains only where two load cycles remain before TRACK
  assign ftl_gains_load = ftl_load && !(current == INJ &&
                                        cycle_count == {1'b0, pullin} + 9'(SETTLE));

endmodule
