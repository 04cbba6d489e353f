// Set-point trim
`timescale 1ps/1ps

module setpoint_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              load,
  input  logic [5:0]        load_code,
  input  logic              restart,
  input  logic [2:0]        dither_phase,
  input  logic signed [4:0] reading,
  input  logic [6:0]        target,
  input  logic [3:0]        interval,
  input  logic [3:0]        rounds,
  output logic              skip_pulse,
  output logic              pulse_missed,
  output logic              jump_reading,
  output logic              recovering,
  output logic              dither_hold,
  output logic [2:0]        dither_code,
  output logic [5:0]        code,
  output logic              fail,
  output logic              settled
);

  localparam int RECOVERY = 3;

  logic               active;
  logic [1:0]         recovery_left;
  logic [3:0]         periods;
  logic [2:0]         next_phase;
  logic [2:0]         pass;
  logic [9:0]         skips;
  logic               jump_due;
  logic signed [4:0]  reading_before;
  logic signed [4:0]  reading_missed;
  logic signed [7:0]  jump;
  logic signed [17:0] sum;
  logic signed [17:0] sum_next;
  logic [3:0]         interval_used;
  logic [3:0]         rounds_used;
  logic [9:0]         skips_needed;
  logic signed [17:0] wanted;
  logic               skip_due;
  logic               moved;
  logic               moved_down;
  logic [2:0]         skip_code;

  // Stop skipping once the code turns back, because every skip costs the output some jitter
  assign active        = run && !fail && !settled;
  assign interval_used = interval == 4'd0 ? 4'd1 : interval;
  assign rounds_used   = rounds == 4'd0 ? 4'd1 : rounds;
  assign skips_needed  = {rounds_used, 6'b0};

  // Skip once every few dither periods, at the next dither step in turn
  assign skip_due = active && periods >= interval_used && dither_phase == next_phase &&
                    !skip_pulse && !pulse_missed && !jump_reading && !recovering;

  // Take the jump as the double difference of the readings before, at and after the missed
  // pulse. The fine code is held over both cycles, so the ring's slip cancels and the jump is
  // the advance of the pulse before the skip.
  assign jump = 8'(reading) - 8'(reading_missed) - 8'(reading_missed) + 8'(reading_before);

  // Compare the mean jump with the target: 64 R jumps in half LSB against R TARGET in 1/32 LSB
  assign sum_next = sum + 18'(jump);
  assign wanted   = $signed({4'b0, 12'(rounds_used) * 12'(target), 2'b0});

  // All three readings of a skip take the trim's own dither code. With the loop's code on the
  // first one, its quantisation no longer cancels against the second, and a decision of 64
  // skips missed the target by up to 1 ps of A.
  assign dither_hold = (skip_due || skip_pulse || pulse_missed) && run;
  assign dither_code = skip_due ? next_phase + pass : skip_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      skip_pulse    <= 1'b0;
      pulse_missed  <= 1'b0;
      jump_reading  <= 1'b0;
      jump_due      <= 1'b0;
      reading_before <= '0;
      reading_missed <= '0;
      recovering    <= 1'b0;
      recovery_left <= '0;
      skip_code     <= '0;
      periods       <= '0;
      next_phase    <= '0;
      pass          <= '0;
      skips         <= '0;
      sum           <= '0;
      code          <= 6'd32;
      fail          <= 1'b0;
      settled       <= 1'b0;
      moved         <= 1'b0;
      moved_down    <= 1'b0;
    end else begin
      // Follow one skip through the missed pulse and the readings on either side of it
      skip_pulse   <= skip_due;
      pulse_missed <= skip_pulse && active;
      jump_reading <= pulse_missed && active;

      // The reading comes registered, a cycle after its capture, so the pulse before the skip
      // reads while the pulse is missed, and the missed one while the next reads
      jump_due <= jump_reading && active;

      // Leave the readings out while the pulses pull the ring back
      if (jump_reading) begin
        recovering    <= 1'b1;
        recovery_left <= 2'(RECOVERY - 1);
      end else if (recovery_left != '0) begin
        recovery_left <= recovery_left - 2'd1;
      end else begin
        recovering <= 1'b0;
      end

      // Trim again from scratch after every new entry to LOCKED
      if (!run) begin
        settled <= 1'b0;
        moved   <= 1'b0;
      end

      if (!active) begin
        periods <= '0;
        skips   <= '0;
        sum     <= '0;
        pass    <= '0;
      end else begin
        // Pair every dither step of the loop with every trim dither code over 64 skips
        if (skip_due) begin
          periods     <= '0;
          next_phase  <= next_phase + 3'd1;
          skip_code   <= next_phase + pass;
          if (next_phase == 3'd7)
            pass <= pass + 3'd1;
        end else if (dither_phase == 3'd7 && periods != 4'd15) begin
          periods <= periods + 4'd1;
        end

        if (pulse_missed)
          reading_before <= reading;
        if (jump_reading)
          reading_missed <= reading;

        // Add the jump, and step the code one towards the target after the last skip
        if (jump_due) begin
          if (skips + 10'd1 == skips_needed) begin
            skips   <= '0;
            sum     <= '0;
            periods <= '0;
            moved <= sum_next != wanted;
            moved_down <= sum_next > wanted;
            if (sum_next == wanted || (moved && moved_down != (sum_next > wanted)))
              settled <= 1'b1;
            if (sum_next > wanted) begin
              if (code == 6'd0)
                fail <= 1'b1;
              else
                code <= code - 6'd1;
            end else if (sum_next < wanted) begin
              if (code == 6'd63)
                fail <= 1'b1;
              else
                code <= code + 6'd1;
            end
          end else begin
            skips <= skips + 10'd1;
            sum   <= sum_next;
          end
        end
      end

      // Register writes
      if (restart || load) begin
        fail    <= 1'b0;
        settled <= 1'b0;
        moved   <= 1'b0;
        periods <= '0;
        skips   <= '0;
        sum     <= '0;
        pass    <= '0;
      end
      if (load)
        code <= load_code;
    end

endmodule
