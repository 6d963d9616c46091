`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_logic.sv: the loop's logic at 50 MHz
// ---------------------------------------------------------------------------
module txpll_logic (
  input  logic        clk,          // ref, delayed by the clock gate and tree
  input  logic        rst_n,        // asynchronous, active low
  input  logic        sign,         // retiming flop: high = fb late = raise the code
  input  logic        valid,        // sign holds a decision made since pen rose
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata,
  output logic        en,           // high runs ring, divider, pump, buffers
  output logic        pen,          // high lets the PFD run
  output logic        div_rst,      // high holds the divider in reset
  output logic        r0,           // ratio bit 0
  output logic        r1,           // ratio bit 1
  output logic [4:0]  band,
  output logic [10:0] code,
  output logic        lock,
  output logic        search_fail
);
  // state encoding, read in STATUS[3:0]
  localparam logic [3:0] ST_RESET     = 4'd0;
  localparam logic [3:0] ST_BIAS_WAIT = 4'd1;  // not built yet
  localparam logic [3:0] ST_SEARCH    = 4'd2;  // not built yet
  localparam logic [3:0] ST_TRACK     = 4'd3;
  localparam logic [3:0] ST_LOCKED    = 4'd4;  // not built yet
  localparam logic [3:0] ST_LOST      = 4'd5;  // not built yet
  localparam logic [3:0] ST_FAIL      = 4'd6;  // not built yet
  localparam logic [3:0] ST_STANDBY   = 4'd7;  // not built yet
  localparam logic [3:0] ST_WAKE      = 4'd8;

  localparam logic [2:0] FREEZE_CYCLES = 3'd4;

  // register addresses
  localparam logic [1:0] A_CTRL   = 2'd0;
  localparam logic [1:0] A_BAND   = 2'd1;
  localparam logic [1:0] A_CODE   = 2'd2;
  localparam logic [1:0] A_STATUS = 2'd3;

  logic [3:0]  state;
  logic [1:0]  wcnt;         // WAKE cycle count
  logic [2:0]  frz;          // tracking freeze count
  logic [1:0]  ratio;
  logic        standby;
  logic        wr_ctrl, wr_band, wr_code, restart;
  logic        integ_start, integ_run;
  logic        pen_arm;      // set on the rising edge k+3; pen follows on ref's fall
  logic [10:0] code_int;
  logic [4:0]  band_q;       // the kept band (register)
  logic [10:0] code_q;       // the integral path's code
  logic [3:0]  gear;

  // ---- register block ----
  //   0 CTRL    [1:0] ratio (N = 10 + ratio), [2] standby, [3] restart (reads 0)
  //   1 BAND    [4:0] band preset
  //   2 CODE    [10:0] code preset, reads the accumulator's integer part
  //   3 STATUS  [3:0] state, [4] search_fail, [5] lock
  // Standby is stored only, and the clock gate on cfg_we comes with it.
  assign wr_ctrl = cfg_we && (cfg_addr == A_CTRL);
  assign wr_band = cfg_we && (cfg_addr == A_BAND);
  assign wr_code = cfg_we && (cfg_addr == A_CODE);
  assign restart = wr_ctrl && cfg_wdata[3];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio   <= 2'd2;
      standby <= 1'b0;
      band_q  <= 5'd16;
    end else begin
      if (wr_ctrl) begin
        ratio   <= cfg_wdata[1:0];
        standby <= cfg_wdata[2];
      end
      if (wr_band)
        band_q <= cfg_wdata[4:0];
      // band search writes band here when it is built
    end
  end

  assign r0 = ratio[0];
  assign r1 = ratio[1];

  always_comb begin
    case (cfg_addr)
      A_CTRL:   cfg_rdata = {12'd0, 1'b0, standby, ratio};
      A_BAND:   cfg_rdata = {11'd0, band_q};
      A_CODE:   cfg_rdata = {5'd0, code_int};
      default:  cfg_rdata = {10'd0, lock, search_fail, state};
    endcase
  end

  // ---- start sequence ----
  //   k        restart taken: en high, div_rst high, pen low
  //   k+2      div_rst low, the divider starts
  //   k+3      TRACK at G_TOP (16 LSB), pen high on the next falling edge
  //   k+4..k+7 code and gear frozen
  //   k+8      first integration
  // The freeze keeps the signs made while the divider was starting out of the integral.
  // The sign taken on k+8 was decided on k+7 and resynchronised on ref's falling edge.
  assign integ_start = (state == ST_WAKE) && (wcnt == 2'd2) && !restart;
  assign integ_run   = (state == ST_TRACK) && (frz == 3'd0) && !restart;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= ST_RESET;
      en      <= 1'b0;
      pen_arm <= 1'b0;
      div_rst <= 1'b1;
      wcnt    <= 2'd0;
      frz     <= 3'd0;
    end else if (restart) begin
      // From any state. With band search built, a start without a kept band
      // goes to SEARCH instead.
      state   <= ST_WAKE;
      en      <= 1'b1;
      pen_arm <= 1'b0;
      div_rst <= 1'b1;
      wcnt    <= 2'd0;
      frz     <= 3'd0;
    end else begin
      case (state)
        ST_WAKE: begin
          wcnt <= wcnt + 2'd1;
          if (wcnt == 2'd1)
            div_rst <= 1'b0;
          if (wcnt == 2'd2) begin
            pen_arm <= 1'b1;
            state <= ST_TRACK;
            frz   <= FREEZE_CYCLES;
          end
        end
        ST_TRACK: begin
          if (frz != 3'd0)
            frz <= frz - 3'd1;
          // lock window and LOST checks go here, held while frz != 0
        end
        default: ;  // RESET waits for a start; the other states are not built yet
      endcase
    end
  end

  // pen rises on ref's falling edge after k+3, 10 ns from either rising edge. The divider's
  // first fb edge after its release comes about N ring cycles (one reference period) after
  // edge k+2, so near edge k+3: a PFD enabled on a rising edge could miss ref k+3 yet see
  // that fb edge and pull the loop a whole cycle the wrong way. Enabled on the fall, the
  // PFD's first pair is ref k+4 and the second fb edge. pen drops on the fall after a restart.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      pen <= 1'b0;
    else
      pen <= pen_arm;
  end

  // ---- flags ----
  // set by the lock and search checks when they are built
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock        <= 1'b0;
      search_fail <= 1'b0;
    end else if (restart) begin
      lock        <= 1'b0;
      search_fail <= 1'b0;
    end
  end

  // ---- DAC inputs ----
  // While en is low the DAC's band and code inputs are held at zero (the registers keep
  // band and code): the DAC steers every unit to its dump with its bit low and cuts the
  // dump with en, so zero inputs and en low switch all of its outputs off.
  assign band = en ? band_q : 5'd0;
  assign code = en ? code_q : 11'd0;

  // ---- integral path ----
  txpll_integ u_integ (
    .clk       (clk),
    .rst_n     (rst_n),
    .load      (wr_code),
    .load_code (cfg_wdata[10:0]),
    .start     (integ_start),
    .run       (integ_run),
    .sign      (sign),
    .valid     (valid),
    .code      (code_q),
    .code_int  (code_int),
    .gear      (gear)
  );
endmodule
