// Start-up sequencer
`timescale 1ps/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic [7:0] pullin,
  input  logic       in_window,
  output logic [3:0] state,
  output logic [1:0] attempts,
  output logic       inj_request,
  output logic       div_hold,
  output logic       ftl_load,
  output logic       ftl_enable,
  output logic       locked,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    RESET  = 4'd0,
    INJ    = 4'd4,
    TRACK  = 4'd5,
    LOCKED = 4'd6,
    FAIL   = 4'd7
  } state_t;

  // Skip the reading from the first divided edge, which follows the release by one cycle.
  localparam int SETTLE     = 2;
  localparam int LOCK_RUN   = 32;
  localparam int TRACK_MAX  = 128;
  localparam int MISS_LIMIT = 4;
  localparam int TRIES      = 3;

  state_t      current;
  state_t      next;
  logic        enter_inj;
  logic        timeout;
  logic        lock_reached;
  logic        lock_lost;
  logic [8:0]  cycle_count;
  logic [4:0]  lock_run;
  logic [15:0] miss_history;
  logic [15:0] miss_next;
  logic [4:0]  miss_count;

  // Watch the window in TRACK and LOCKED
  assign lock_reached = in_window && (lock_run == 5'(LOCK_RUN - 1));
  assign timeout      = cycle_count == 9'(TRACK_MAX - 1);
  assign miss_next    = {miss_history[14:0], !in_window};

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < 16; i++)
      miss_count = miss_count + 5'(miss_next[i]);
  end

  assign lock_lost = miss_count >= 5'(MISS_LIMIT);

  // Pick the next state
  always_comb begin
    next = current;
    case (current)
      INJ:
        if (cycle_count == {1'b0, pullin} + 9'(SETTLE))
          next = TRACK;
      TRACK:
        if (lock_reached)
          next = LOCKED;
        else if (timeout && attempts == 2'(TRIES - 1))
          next = FAIL;
        else if (timeout)
          next = INJ;
      LOCKED:
        if (lock_lost)
          next = TRACK;
      default:
        next = current;
    endcase
    if (start)
      next = INJ;
    if (stop)
      next = RESET;
  end

  assign enter_inj = (next == INJ) && (current != INJ || start);

  // Advance state and counters
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current      <= RESET;
      cycle_count  <= '0;
      lock_run     <= '0;
      miss_history <= '0;
      attempts     <= '0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      current <= next;
      locked  <= next == LOCKED;
      cal_fail <= next == FAIL;

      if (next != current || enter_inj)
        cycle_count <= '0;
      else if (cycle_count != '1)
        cycle_count <= cycle_count + 1'b1;

      if (current == TRACK && next == TRACK && in_window)
        lock_run <= lock_run + 1'b1;
      else
        lock_run <= '0;

      if (current == LOCKED && next == LOCKED)
        miss_history <= miss_next;
      else
        miss_history <= '0;

      if (start || stop)
        attempts <= '0;
      else if (current == TRACK && timeout && !lock_reached)
        attempts <= attempts + 1'b1;
    end

  // Drive the loop
  assign state       = current;
  assign inj_request = current == INJ || current == TRACK || current == LOCKED;
  assign div_hold    = !((current == INJ && cycle_count >= {1'b0, pullin}) ||
                         current == TRACK || current == LOCKED);
  assign ftl_load    = next == RESET || enter_inj;
  assign ftl_enable  = current == TRACK || current == LOCKED;

endmodule
