// Register block
`timescale 1ps/1ps

module ctrl_regs (
  input  logic              clk,
  input  logic              rst_n,

  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [7:0]        paddr,
  input  logic [15:0]       pwdata,
  output logic [15:0]       prdata,
  output logic              pready,

  output logic              start,
  output logic              stop,
  output logic              calibrate,
  output logic              ndiv_written,
  output logic [5:0]        coarse,
  output logic [6:0]        fine,
  output logic [4:0]        ndiv,
  output logic [7:0]        pullin,
  output logic [4:0]        ki_mantissa,
  output logic [3:0]        ki_shift,
  output logic [7:0]        kp,
  output logic [2:0]        setpoint,
  output logic [5:0]        trim,
  output logic              trim_written,
  output logic              trim_enable,
  output logic              trim_control_written,
  output logic [6:0]        trim_target,
  output logic [3:0]        trim_interval,
  output logic [3:0]        trim_rounds,
  output logic              dither_enable,
  output logic [15:0]       gain_target,
  output logic [7:0]        fll_slow,
  output logic [7:0]        inj_slow,
  output logic              multiphase,

  input  logic [3:0]        state,
  input  logic [1:0]        attempts,
  input  logic              locked,
  input  logic              cal_fail,
  input  logic              trim_fail,
  input  logic              trim_settled,
  input  logic [5:0]        trim_code,
  input  logic [5:0]        c,
  input  logic [6:0]        f,
  input  logic [22:0]       integrator,
  input  logic [7:0]        tdc_word,
  input  logic [3:0]        k,
  input  logic signed [4:0] r2,
  input  logic [7:0]        count,
  input  logic [11:0]       count_total,
  input  logic [4:0]        gain_mantissa,
  input  logic [3:0]        gain_shift,
  input  logic [15:0]       gain_count,
  input  logic [6:0]        fll_code,
  input  logic [6:0]        inj_code,
  input  logic [15:0]       window_count
);

  localparam logic [7:0] CONTROL     = 8'h00;
  localparam logic [7:0] COARSE      = 8'h04;
  localparam logic [7:0] FINE        = 8'h08;
  localparam logic [7:0] NDIV        = 8'h0C;
  localparam logic [7:0] PULLIN      = 8'h10;
  localparam logic [7:0] KI_MANTISSA = 8'h14;
  localparam logic [7:0] KI_SHIFT    = 8'h18;
  localparam logic [7:0] KP          = 8'h1C;
  localparam logic [7:0] STATUS      = 8'h20;
  localparam logic [7:0] CODES       = 8'h24;
  localparam logic [7:0] INTEGRATOR  = 8'h28;
  localparam logic [7:0] TDC         = 8'h2C;
  localparam logic [7:0] READING     = 8'h30;
  localparam logic [7:0] COUNT       = 8'h34;
  localparam logic [7:0] COUNT_TOTAL = 8'h38;
  localparam logic [7:0] SETPOINT    = 8'h3C;
  localparam logic [7:0] TRIM        = 8'h40;
  localparam logic [7:0] DITHER      = 8'h44;
  localparam logic [7:0] GAIN_TARGET = 8'h48;
  localparam logic [7:0] FLL_SLOW    = 8'h4C;
  localparam logic [7:0] INJ_SLOW    = 8'h50;
  localparam logic [7:0] KI_CAL      = 8'h54;
  localparam logic [7:0] GAIN_COUNT  = 8'h58;
  localparam logic [7:0] CAL_CODES   = 8'h5C;
  localparam logic [7:0] CAL_COUNT   = 8'h60;
  localparam logic [7:0] TRIM_CONTROL  = 8'h64;
  localparam logic [7:0] TRIM_TARGET   = 8'h68;
  localparam logic [7:0] TRIM_INTERVAL = 8'h6C;
  localparam logic [7:0] TRIM_ROUNDS   = 8'h70;
  localparam logic [7:0] INJ_MODE      = 8'h74;

  logic        write;
  logic [15:0] integrator_high;

  assign pready = 1'b1;
  assign write  = psel && penable && pwrite;

  assign integrator_high = integrator[22:7];

  // Write settings
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b0;
      stop          <= 1'b0;
      calibrate     <= 1'b0;
      ndiv_written  <= 1'b0;
      coarse        <= 6'd32;
      fine          <= 7'd64;
      ndiv          <= 5'd16;
      pullin        <= 8'd60;
      ki_mantissa   <= 5'd21;
      ki_shift      <= 4'd6;
      kp            <= 8'd0;
      setpoint      <= 3'd2;
      trim          <= 6'd32;
      dither_enable <= 1'b1;
      gain_target   <= 16'd1260;
      fll_slow      <= 8'd74;
      inj_slow      <= 8'd115;
      trim_written  <= 1'b0;
      trim_enable   <= 1'b1;
      trim_control_written <= 1'b0;
      trim_target   <= 7'd39;
      trim_interval <= 4'd4;
      trim_rounds   <= 4'd1;
      multiphase    <= 1'b0;
    end else begin
      start        <= write && paddr == CONTROL && pwdata[0];
      stop         <= write && paddr == CONTROL && pwdata[1];
      calibrate    <= write && paddr == CONTROL && pwdata[2];
      ndiv_written <= write && paddr == NDIV;
      trim_written <= write && paddr == TRIM;
      trim_control_written <= write && paddr == TRIM_CONTROL;
      if (write)
        case (paddr)
          COARSE:      coarse        <= pwdata[5:0];
          FINE:        fine          <= pwdata[6:0];
          NDIV:        ndiv          <= pwdata[4:0];
          PULLIN:      pullin        <= pwdata[7:0];
          KI_MANTISSA: ki_mantissa   <= pwdata[4:0];
          KI_SHIFT:    ki_shift      <= pwdata[3:0];
          KP:          kp            <= pwdata[7:0];
          SETPOINT:    if (pwdata[2:0] != 3'd0) setpoint <= pwdata[2:0];
          TRIM:        trim          <= pwdata[5:0];
          DITHER:      dither_enable <= pwdata[0];
          GAIN_TARGET: gain_target   <= pwdata;
          FLL_SLOW:    fll_slow      <= pwdata[7:0];
          INJ_SLOW:    inj_slow      <= pwdata[7:0];
          TRIM_CONTROL:  trim_enable   <= pwdata[0];
          TRIM_TARGET:   trim_target   <= pwdata[6:0];
          TRIM_INTERVAL: trim_interval <= pwdata[3:0];
          TRIM_ROUNDS:   trim_rounds   <= pwdata[3:0];
          INJ_MODE:      multiphase    <= pwdata[0];
          default: ;
        endcase
    end

  // Read back
  always_comb begin
    prdata = '0;
    case (paddr)
      COARSE:      prdata = 16'(coarse);
      FINE:        prdata = 16'(fine);
      NDIV:        prdata = 16'(ndiv);
      PULLIN:      prdata = 16'(pullin);
      KI_MANTISSA: prdata = 16'(ki_mantissa);
      KI_SHIFT:    prdata = 16'(ki_shift);
      KP:          prdata = 16'(kp);
      STATUS:      prdata = {4'b0, state, 2'b0, attempts, trim_settled, trim_fail, cal_fail, locked};
      CODES:       prdata = {2'b0, c, 1'b0, f};
      INTEGRATOR:  prdata = integrator_high;
      TDC:         prdata = {4'b0, k, tdc_word};
      READING:     prdata = 16'(r2);
      COUNT:       prdata = 16'(count);
      COUNT_TOTAL: prdata = 16'(count_total);
      SETPOINT:    prdata = 16'(setpoint);
      TRIM:        prdata = 16'(trim_code);
      DITHER:      prdata = 16'(dither_enable);
      GAIN_TARGET: prdata = gain_target;
      FLL_SLOW:    prdata = 16'(fll_slow);
      INJ_SLOW:    prdata = 16'(inj_slow);
      KI_CAL:      prdata = {4'b0, gain_shift, 3'b0, gain_mantissa};
      GAIN_COUNT:  prdata = gain_count;
      CAL_CODES:   prdata = {1'b0, inj_code, 1'b0, fll_code};
      CAL_COUNT:   prdata = window_count;
      TRIM_CONTROL:  prdata = 16'(trim_enable);
      TRIM_TARGET:   prdata = 16'(trim_target);
      TRIM_INTERVAL: prdata = 16'(trim_interval);
      TRIM_ROUNDS:   prdata = 16'(trim_rounds);
      INJ_MODE:      prdata = 16'(multiphase);
      default:     prdata = '0;
    endcase
  end

endmodule
