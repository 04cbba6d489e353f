// Gated calibration count
`timescale 1ps/1ps

module count_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [7:0]  length,
  input  logic [11:0] win_total,
  input  logic [3:0]  q_sync,
  input  logic        hold,
  output logic        open_next,
  output logic        done,
  output logic [15:0] count
);

  // The synchronised win count lags the divider by three reference edges, and q is delayed to match.
  localparam logic [1:0] SETTLE_CYCLES = 2'd3;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    LEAD   = 2'd1,
    OPEN   = 2'd2,
    SETTLE = 2'd3
  } phase_t;

  phase_t      phase;
  logic [7:0]  remaining;
  logic [1:0]  settle;
  logic [3:0]  q_next;
  logic [15:0] edges;
  logic [15:0] edges_before;

  // Tell the sequencer whether the window is open in the next cycle, so that it can drive ce
  // from a flop
  assign open_next = !go && ((phase == LEAD && !hold) || (phase == OPEN && remaining != '0));

  // Turn the win count and q into divider edges, E = 16 k + ((q + 1) mod 16)
  assign q_next = q_sync + 4'd1;
  assign edges  = {win_total, 4'b0} + {12'b0, q_next};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      remaining    <= '0;
      settle       <= '0;
      done         <= 1'b0;
      count        <= '0;
      edges_before <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: ;

        // Give the new codes at least one reference cycle to settle, and a new band longer
        LEAD:
          if (!hold)
            phase <= OPEN;

        OPEN:
          if (remaining == '0) begin
            phase  <= SETTLE;
            settle <= SETTLE_CYCLES;
          end else begin
            remaining <= remaining - 8'd1;
          end

        // Read only after the divider has stopped and the synchronisers have caught up
        SETTLE:
          if (settle == '0) begin
            phase        <= IDLE;
            count        <= edges - edges_before;
            edges_before <= edges;
            done         <= 1'b1;
          end else begin
            settle <= settle - 2'd1;
          end

        default:
          phase <= IDLE;
      endcase

      // Restart on a new request, so a sequence that starts over never waits on an old window
      if (go) begin
        phase     <= LEAD;
        remaining <= length - 8'd1;
      end
    end

endmodule
