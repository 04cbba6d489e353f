// Set-point trim testbench
`timescale 1ps/1ps

module tb_trim;

  localparam int TARGET = 39;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              load = 1'b0;
  logic [5:0]        load_code = 6'd32;
  logic              restart = 1'b0;
  logic [2:0]        dither_phase = '0;
  wire  signed [4:0] r2;
  logic signed [4:0] reading_held = '0;
  logic [3:0]        interval = 4'd4;
  logic [3:0]        rounds = 4'd1;
  wire               skip_pulse;
  wire               pulse_missed;
  wire               jump_reading;
  wire               recovering;
  wire               dither_hold;
  wire  [2:0]        dither_code;
  wire  [5:0]        code;
  wire               fail;

  real               advance_lsb = 0.0;
  real               position = 0.0;
  real               spread = 0.0;
  integer            skips = 0;
  integer            held = 0;
  integer            failures = 0;
  integer            last_skip = -1;
  integer            cycle = 0;
  integer            shortest_gap = 1000;
  bit                pairs [0:7][0:7];
  logic [2:0]        skip_phase;

  setpoint_trim dut (
    .clk(clk), .rst_n(rst_n), .run(run), .load(load), .load_code(load_code),
    .restart(restart), .dither_phase(dither_phase), .reading(reading_held), .target(7'(TARGET)),
    .interval(interval), .rounds(rounds), .skip_pulse(skip_pulse), .pulse_missed(pulse_missed),
    .jump_reading(jump_reading), .recovering(recovering), .dither_hold(dither_hold),
    .dither_code(dither_code), .code(code), .fail(fail)
  );

  always #2000 clk = !clk;

  // Read a TDC one LSB a code around the 1|2 boundary, with the dither that the pulse saw
  function automatic logic signed [4:0] reading(input real error_lsb, input logic [2:0] step);
    integer above;
    above = $rtoi($floor(error_lsb + step / 8.0));
    return 5'(2 * above + 1);
  endfunction

  function automatic logic [2:0] loop_dither(input logic [2:0] phase);
    return {phase[0], phase[1], phase[2]};
  endfunction

  // The loop holds e at a new sub-LSB position for every skip, the same on the readings before
  // and at the missed pulse, and the trim's code on all three
  assign r2 = skip_pulse || pulse_missed ? reading(position, dither_code) :
              jump_reading ? reading(position + advance_lsb, dither_code) :
              reading(position, loop_dither(dither_phase));

  // Register the reading as ctrl does
  always @(posedge clk)
    reading_held <= r2;

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (run)
      dither_phase <= dither_phase + 3'd1;
    if (dut.skip_due) begin
      spread = spread + 0.381966;
      spread = spread - $floor(spread);
      position = spread - 0.5;
    end
    if (skip_pulse) begin
      skips++;
      if (last_skip >= 0 && cycle - last_skip < shortest_gap)
        shortest_gap = cycle - last_skip;
      last_skip = cycle;
      skip_phase = dither_phase - 3'd1;
    end
    if (pulse_missed)
      pairs[skip_phase][dither_code] = 1'b1;
    if (pulse_missed || jump_reading || recovering)
      held++;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      $display("FAIL tb_trim: %s", message);
      failures++;
    end
  endtask

  // Run one decision of 64 skips from a fresh start at the given code and advance
  task automatic decide(input logic [5:0] start_code, input real advance, output logic [5:0] result);
    @(negedge clk);
    load_code = start_code;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    advance_lsb = advance;
    run = 1'b1;
    while (code == start_code && !fail && skips < 200)
      @(negedge clk);
    result = code;
    run = 1'b0;
    repeat (8) @(negedge clk);
  endtask

  initial begin
    logic [5:0] result;
    bit         all_pairs;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    check(code == 6'd32 && !fail, "reset leaves code 32 and no fail");

    // Stay idle while not running
    repeat (200) @(negedge clk);
    check(skips == 0, "no skip while run is low");

    // One decision each way, the target lying 1/32 LSB either side
    foreach (pairs[i, j])
      pairs[i][j] = 1'b0;
    skips = 0;
    held = 0;
    decide(6'd32, (TARGET + 1) / 32.0, result);
    $display("INFO A = %0d/32 LSB: code 32 to %0d after %0d skips", TARGET + 1, result, skips);
    check(result == 6'd31, "a jump 1/32 LSB over the target steps the code down");
    check(skips == 64, $sformatf("one decision takes 64 skips, not %0d", skips));
    check(held == 5 * 64, $sformatf("%0d readings held, not 5 a skip", held));
    check(shortest_gap >= 4 * 8, $sformatf("skips %0d cycles apart, under 4 dither periods",
                                           shortest_gap));
    all_pairs = 1'b1;
    foreach (pairs[i, j])
      all_pairs = all_pairs && pairs[i][j];
    check(all_pairs, "64 skips pair every loop dither step with every trim dither code");

    skips = 0;
    decide(6'd32, (TARGET - 1) / 32.0, result);
    $display("INFO A = %0d/32 LSB: code 32 to %0d", TARGET - 1, result);
    check(result == 6'd33, "a jump 1/32 LSB under the target steps the code up");

    // A doubled jump and a halved one still step the right way
    skips = 0;
    decide(6'd10, 2.0 * TARGET / 32.0, result);
    check(result == 6'd9, "a jump of twice the target steps the code down");
    skips = 0;
    decide(6'd10, 0.5 * TARGET / 32.0, result);
    check(result == 6'd11, "a jump of half the target steps the code up");

    // The top bit carries the code past 31 without a flag
    skips = 0;
    decide(6'd31, 0.5 * TARGET / 32.0, result);
    check(result == 6'd32 && !fail, "a trim from code 31 steps up to 32 without fail");

    // Out of range at either rail: flag, park and stop skipping
    skips = 0;
    decide(6'd0, 2.0, result);
    check(fail && code == 6'd0, "a trim below code 0 sets fail and parks at 0");
    run = 1'b1;
    skips = 0;
    repeat (300) @(negedge clk);
    check(skips == 0 && code == 6'd0, "no skip once the trim has failed");
    run = 1'b0;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    check(!fail && code == 6'd0, "a restart clears fail and keeps the code");

    skips = 0;
    decide(6'd63, 0.5, result);
    check(fail && code == 6'd63, "a trim above code 63 sets fail and parks at 63");

    if (failures != 0)
      $fatal(1, "FAIL tb_trim: %0d checks failed", failures);
    $display("PASS tb_trim");
    $finish;
  end

  initial begin
    #400_000_000;
    $fatal(1, "FAIL tb_trim: timeout");
  end

endmodule
