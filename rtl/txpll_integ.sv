`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_integ.sv: bang-bang integral path with gear shifting
// ---------------------------------------------------------------------------
module txpll_integ #(
  parameter logic [13:0] SHIFT = 14'd5816  // a band step's code equivalent, 1/8 LSB
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,       // preset: acc <= load_code + 0/8
  input  logic [10:0] load_code,
  input  logic        start,      // entering tracking: gear 16 LSB, no sign history
  input  logic        run,        // integrate the sign on this edge
  input  logic        shift_up,   // band stepped down: acc += SHIFT, gear to G_TOP
  input  logic        shift_dn,   // band stepped up: acc -= SHIFT, gear to G_TOP
  input  logic        sign,       // high = fb late = raise the code
  input  logic        valid,      // sign is a decision made since pen rose
  output logic [10:0] code,       // dithered DAC code (registered)
  output logic [10:0] code_int,   // integer part of the accumulator
  output logic [3:0]  gear,       // g: step = 2^g / 8 LSB
  output logic        rev         // a valid sign reversal taken on this edge
);
  // accumulator in 1/8 LSB, saturating at both rails
  localparam logic [14:0] ACC_MAX = 15'd16376;  // 2047.000 in 1/8 LSB
  localparam logic [3:0]  G_TOP   = 4'd7;       // 16 LSB; the model relocks a 250 LSB drift within 1.9 us from it
  localparam logic [10:0] CODE_MID = 11'd1024;  // reset value: mid-scale

  logic [13:0] acc, acc_d;
  logic        last, have_last;
  logic        move;
  logic [3:0]  g_eff;
  logic [14:0] step, up, dn;
  logic [13:0] up_sat, dn_sat;

  // A shift is asked for only with the code at least SHIFT from the rail it moves
  // towards, so it needs no saturation.

  // A sign without a decision behind it (after power-up, SEARCH or standby) is not taken.
  assign move  = run && valid;

  // gear: step = 2^g / 8 LSB, halved at each sign reversal and taken on the reversal's edge
  assign rev   = move && have_last && (sign != last) && !shift_up && !shift_dn;
  assign g_eff = (rev && gear != 4'd0) ? gear - 4'd1 : gear;
  assign step  = 15'd1 << g_eff;

  // saturating sum
  assign up    = {1'b0, acc} + step;
  assign dn    = {1'b0, acc} - step;           // borrow shows in bit 14
  assign up_sat = (up > ACC_MAX) ? ACC_MAX[13:0] : up[13:0];
  assign dn_sat = dn[14] ? 14'd0 : dn[13:0];

  always_comb begin
    if (load)
      acc_d = {load_code, 3'b000};
    else if (shift_up)
      acc_d = acc + SHIFT;
    else if (shift_dn)
      acc_d = acc - SHIFT;
    else if (!move)
      acc_d = acc;
    else if (sign)
      acc_d = up_sat;
    else
      acc_d = dn_sat;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc       <= {CODE_MID, 3'b000};
      gear      <= G_TOP;
      last      <= 1'b0;
      have_last <= 1'b0;
    end else begin
      acc <= acc_d;
      if (start || shift_up || shift_dn) begin
        gear      <= G_TOP;
        have_last <= 1'b0;
      end else if (move) begin
        gear      <= g_eff;
        last      <= sign;
        have_last <= 1'b1;
      end
    end
  end

  assign code_int = acc[13:3];

  txpll_sdm #(.CODE_RST(CODE_MID)) u_sdm (
    .clk   (clk),
    .rst_n (rst_n),
    .clr   (load),
    .acc_d (acc_d),
    .code  (code)
  );
endmodule
