// Loop harness for d_cosim
`timescale 1ps/1ps

module loop_harness (
  input  wire       \ref ,
  input  wire       clk_cnt,
  input  wire [7:0] t,
  input  wire [3:0] q,
  output wire [5:0] c,
  output wire [6:0] f,
  output wire [4:0] n,
  output wire       cal16,
  output wire       ce,
  output wire       inj_en,
  output wire       div_rst,
  output wire       locked,
  output wire [5:0] d,
  output wire [2:0] u,
  output wire       inj_mode
);

  localparam logic [7:0] CONTROL = 8'h00;
  // The set-up writes run on a 10 GHz bus clock of the harness's own, so that the transistor deck
  // does not spend a dozen reference cycles on them. The logic moves to the reference after the
  // start write, so the sequencer enters INJ on the first reference edge that follows.
  localparam integer     SETUP_HALF_PS = 50;

  logic        setup_clk;
  logic        on_ref;
  wire         clk_logic = on_ref ? \ref  : setup_clk;

  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [7:0]  paddr;
  logic [15:0] pwdata;
  wire  [15:0] prdata;
  wire         pready;
  wire  [1:0]  status;

  logic [7:0]  write_address [$];
  logic [15:0] write_data [$];
  logic        cold_start;
  integer      log_file;
  integer      ftl_file;
  time         edge_time;

  // FTL state loaded on one reference rise, for a model run started from a transistor run's state
  integer      state_rise;
  integer      state_integrator;
  integer      rises;

  ctrl dut (
    .clk     (clk_logic),
    .clk_cnt (clk_cnt),
    .rst_n   (rst_n),
    .t       (t),
    .q       (q),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .c       (c),
    .f       (f),
    .n       (n),
    .cal16   (cal16),
    .ce      (ce),
    .inj_en  (inj_en),
    .div_rst (div_rst),
    .status  (status),
    .d       (d),
    .u       (u),
    .inj_mode (inj_mode)
  );

  assign locked = status[0];

  function automatic string state_name(input logic [3:0] code);
    case (code)
      4'd0:    return "RESET";
      4'd1:    return "BAND";
      4'd2:    return "GAIN";
      4'd3:    return "FLL";
      4'd4:    return "INJ";
      4'd5:    return "TRACK";
      4'd6:    return "LOCKED";
      4'd7:    return "FAIL";
      default: return "UNKNOWN";
    endcase
  endfunction

  task automatic fail_preset(input integer line_number, input string message);
    $display("loop_harness: error: preset.txt line %0d: %s", line_number, message);
    $fatal(1, "loop_harness: preset.txt rejected");
  endtask

  // Turn one line of preset.txt into a register write
  task automatic parse_preset_line(input integer line_number, input string line);
    integer     fields;
    integer     value;
    integer     limit;
    logic [7:0] address;
    string      key;
    string      extra;

    key    = "";
    extra  = "";
    fields = $sscanf(line, "%s %d %s", key, value, extra);
    if (fields <= 0 || key.substr(0, 0) == "#")
      return;
    if (line.substr(line.len() - 1, line.len() - 1) == "\n")
      line = line.substr(0, line.len() - 2);
    if (fields != 2)
      fail_preset(line_number, {"expected 'key value', got '", line, "'"});

    // harness keys: no register write
    if (key == "state_rise" || key == "state_integrator") begin
      if (value < 0)
        fail_preset(line_number, $sformatf("%s %0d is negative", key, value));
      if (key == "state_rise")
        state_rise = value;
      else
        state_integrator = value;
      $display("loop_harness: %s %0d", key, value);
      return;
    end

    if (key == "coarse") begin
      address    = 8'h04;
      limit      = 63;
      cold_start = 1'b0;
    end else if (key == "fine") begin
      address    = 8'h08;
      limit      = 127;
      cold_start = 1'b0;
    end else if (key == "ndiv") begin
      address = 8'h0C;
      limit   = 31;
    end else if (key == "pullin") begin
      address = 8'h10;
      limit   = 255;
    end else if (key == "ki_mantissa") begin
      address = 8'h14;
      limit   = 31;
    end else if (key == "ki_shift") begin
      address = 8'h18;
      limit   = 15;
    end else if (key == "kp") begin
      address = 8'h1C;
      limit   = 255;
    end else if (key == "setpoint") begin
      address = 8'h3C;
      limit   = 7;
    end else if (key == "trim") begin
      address = 8'h40;
      limit   = 63;
    end else if (key == "dither") begin
      address = 8'h44;
      limit   = 1;
    end else if (key == "mode") begin
      address = 8'h74;
      limit   = 1;
    end else begin
      fail_preset(line_number, {"unknown key '", key, "'"});
    end
    if (value < 0 || value > limit)
      fail_preset(line_number, $sformatf("%s %0d is outside 0 to %0d", key, value, limit));

    $display("loop_harness: preset %s %0d", key, value);
    write_address.push_back(address);
    write_data.push_back(16'(value));
  endtask

  task automatic read_preset();
    integer preset_file;
    integer line_number;
    string  line;

    preset_file = $fopen("preset.txt", "r");
    if (preset_file == 0) begin
      $display("loop_harness: error: cannot open preset.txt in the working folder");
      $fatal(1, "loop_harness: no preset");
    end

    line_number = 0;
    while ($fgets(line, preset_file) != 0) begin
      line_number++;
      parse_preset_line(line_number, line);
    end
    $fclose(preset_file);
  endtask

  // One rising edge of the logic's clock: a set-up clock period, or the next reference edge
  task automatic clock_edge();
    if (on_ref) begin
      @(posedge \ref );
    end else begin
      #(SETUP_HALF_PS) setup_clk = 1'b1;
      #(SETUP_HALF_PS) setup_clk = 1'b0;
    end
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [15:0] data);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= 1'b1;
    paddr   <= address;
    pwdata  <= data;
    clock_edge();
    penable <= 1'b1;
    clock_edge();
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  initial begin
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    setup_clk = 1'b0;
    on_ref  = 1'b0;
    cold_start = 1'b1;
    state_rise = -1;
    state_integrator = -1;
    rises = 0;
    read_preset();
    if ((state_rise < 0) != (state_integrator < 0))
      $fatal(1, "loop_harness: state_rise and state_integrator come together");

    // Pulse reset after every process is waiting, so the outputs are never unknown after time zero.
    rst_n = 1'b1;
    #0 rst_n = 1'b0;

    // Hold reset for two clock cycles, then wait out the synchroniser
    repeat (2) clock_edge();
    rst_n <= 1'b1;
    repeat (2) clock_edge();

    // Park the sequencer, which calibrates on its own after reset, then write presets
    apb_write(CONTROL, 16'h0002);
    foreach (write_address[i])
      apb_write(write_address[i], write_data[i]);

    // A preset file with codes starts INJ from them, one without calibrates from BAND on the reference
    if (!cold_start)
      apb_write(CONTROL, 16'h0001);

    // Hand the logic to the reference while both clocks are low
    wait (\ref  == 1'b0);
    on_ref = 1'b1;
    $display("loop_harness: logic on the reference at %0t ps", $time);
    if (cold_start) begin
      apb_write(CONTROL, 16'h0004);
      $display("loop_harness: calibration started at %0t ps", $time);
    end
  end

  // Log every reference cycle, and the FTL integrator and gain after the edge's update
  initial begin
    log_file = $fopen("ctrl_log.txt", "w");
    if (log_file == 0)
      $fatal(1, "loop_harness: cannot write ctrl_log.txt");
    $fdisplay(log_file, "time_ps state t k r2 f c locked count u d");
    $fflush(log_file);
    ftl_file = $fopen("ftl_log.txt", "w");
    if (ftl_file == 0)
      $fatal(1, "loop_harness: cannot write ftl_log.txt");
    $fdisplay(ftl_file, "time_ps integrator ki_mantissa ki_shift");
    $fflush(ftl_file);
  end

  always @(posedge \ref ) begin
    #2;
    $fdisplay(ftl_file, "%0d %0d %0d %0d", $time - 2, dut.integrator, dut.ki_mantissa_used,
              dut.ki_shift_used);
    $fflush(ftl_file);
  end

  // Sample 1 ps after the edge so that the new codes are logged. A model run started from a
  // transistor run's state loads the FTL's integrator and code there first, on the rise counted
  // from 0 as the log's rows are. The harness writes the filter's own registers, because no
  // register of ctrl holds the integrator's fraction.
  always @(posedge \ref ) begin
    edge_time = $time;
    #1;
    if (rises == state_rise) begin
      dut.filter.integrator = 23'(state_integrator);
      dut.filter.f          = 7'((state_integrator + (1 << 15)) >> 16);
      $display("loop_harness: FTL state %0d loaded at %0t ps", state_integrator, $time);
    end
    rises = rises + 1;
    $fdisplay(log_file, "%0d %s %b %0d %0d %0d %0d %0d %0d %0d %0d", edge_time,
              state_name(dut.state), dut.tdc_word, dut.k, dut.r2, f, c, locked, dut.count, u, d);
    $fflush(log_file);
  end

endmodule
