`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_lockdet.sv: lock window and loss-of-lock checks
// ---------------------------------------------------------------------------
module txpll_lockdet #(
  parameter int WINDOW      = 32,  // cycles a lock window
  parameter int SPAN_LSB    = 4,   // code within +-SPAN_LSB: max - min <= 2 SPAN_LSB
  parameter int REVERSALS   = 2,   // sign reversals a window at least
  parameter int COUNT_ERROR = 2,   // fb count error that is LOST
  parameter int RAIL_CYCLES = 32   // cycles on a rail that are LOST
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,        // entering tracking, or a band step: new window
  input  logic        run,          // checks on (tracking, not frozen)
  input  logic        locked,       // the lock flag
  input  logic [2:0]  delta,        // fb edges a cycle
  input  logic        delta_valid,
  input  logic        rev,          // a sign reversal taken on this edge
  input  logic [10:0] code_int,
  output logic        window_end,   // a window ends on this edge
  output logic        window_pass,  // with window_end: the window shows lock
  output logic        lost          // count error or a railed code
);
  localparam logic [10:0] CODE_MAX = 11'd2047;

  logic [4:0]  count;               // cycles into the window
  logic        bad;                 // an fb count error in the window
  logic [1:0]  reversals;           // saturating
  logic [10:0] code_min, code_max;
  logic signed [3:0] slip;          // fb edges less cycles since the last passing window
  logic [5:0]  rail;                // cycles on a rail in a row

  logic        error_now, bad_d;
  logic [1:0]  reversals_d;
  logic [10:0] min_d, max_d;
  logic signed [4:0] slip_sum;
  logic signed [3:0] slip_d;
  logic [3:0]  slip_abs;
  logic        on_rail;
  logic        cycle_fail, restart;

  assign error_now   = !delta_valid || (delta != 3'd1);
  assign bad_d       = bad || error_now;
  assign reversals_d = (rev && reversals != 2'd3) ? reversals + 2'd1 : reversals;
  assign min_d       = (code_int < code_min) ? code_int : code_min;
  assign max_d       = (code_int > code_max) ? code_int : code_max;
  // slip saturates at +-7
  assign slip_sum    = $signed({slip[3], slip}) + $signed({2'b00, delta}) - 5'sd1;
  assign slip_d      = !delta_valid      ? slip
                     : (slip_sum > 5'sd7)  ? 4'sd7
                     : (slip_sum < -5'sd7) ? -4'sd7
                     : slip_sum[3:0];
  assign slip_abs    = slip_d[3] ? 4'(-slip_d) : 4'(slip_d);
  assign on_rail     = (code_int == 11'd0) || (code_int == CODE_MAX);

  // Before the flag, a cycle fails on an fb count other than one, a code on a rail, or a
  // code that takes the span since the count began past 2 SPAN_LSB. It is not counted, and
  // count, span and reversals start again on the next cycle, so the flag rises on the
  // WINDOW-th passing cycle in a row. Reversals are judged on that cycle alone: with fewer
  // than REVERSALS the count starts again there too.
  // From the flag's rise on, windows of WINDOW cycles run on from it and pass or fail whole.
  assign cycle_fail  = error_now || on_rail || (max_d - min_d > 11'(2 * SPAN_LSB));
  assign restart     = run && !locked && cycle_fail;

  assign window_end  = run && (count == 5'(WINDOW - 1));
  assign window_pass = !bad_d && (reversals_d >= 2'(REVERSALS))
                       && (max_d - min_d <= 11'(2 * SPAN_LSB))
                       && (min_d != 11'd0) && (max_d != CODE_MAX);
  assign lost        = run && ((slip_abs >= 4'(COUNT_ERROR))
                               || (on_rail && rail == 6'(RAIL_CYCLES - 1)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= 5'd0;
      bad       <= 1'b0;
      reversals <= 2'd0;
      code_min  <= CODE_MAX;
      code_max  <= 11'd0;
      slip      <= 4'sd0;
      rail      <= 6'd0;
    end else if (clear) begin
      count     <= 5'd0;
      slip      <= 4'sd0;
      bad       <= 1'b0;
      reversals <= 2'd0;
      code_min  <= CODE_MAX;
      code_max  <= 11'd0;
      rail      <= 6'd0;
    end else if (run) begin
      rail <= on_rail ? rail + 6'd1 : 6'd0;
      if (window_end || restart) begin
        count     <= 5'd0;
        bad       <= 1'b0;
        reversals <= 2'd0;
        code_min  <= CODE_MAX;
        code_max  <= 11'd0;
        slip      <= (window_end && window_pass) ? 4'sd0 : slip_d;
      end else begin
        count     <= count + 5'd1;
        bad       <= bad_d;
        reversals <= reversals_d;
        code_min  <= min_d;
        code_max  <= max_d;
        slip      <= slip_d;
      end
    end
  end
endmodule
