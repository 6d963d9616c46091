`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_search.sv: open-loop band search by fb counts
// ---------------------------------------------------------------------------
module txpll_search #(
  parameter int SETTLE_CYCLES = 4,    // each band settles before its count
  parameter int START_CYCLES  = 4,    // the first band also waits for the divider
  parameter int SHORT_CYCLES  = 64,   // binary steps
  parameter int LONG_CYCLES   = 256,  // the two bracketing bands
  parameter int FAIL_COUNT    = 10    // largest count error the code can take up
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // entering SEARCH: first band on this edge
  input  logic       run,          // in SEARCH
  input  logic [2:0] delta,        // fb edges a cycle
  output logic       band_we,      // load band_next into the band register
  output logic [4:0] band_next,
  output logic       done,         // the search ended on this edge
  output logic       fail          // with done: no band within the code's reach
);
  localparam logic [4:0] BAND_MID = 5'd16;

  logic        counting;           // counting, else settling
  logic        fine;               // bracketing bands, else binary steps
  logic        upper;              // fine: the upper bracketing band
  logic [2:0]  bit_index;
  logic [4:0]  result;             // binary: bands found slow
  logic [4:0]  band_try;           // the band being counted
  logic [8:0]  timer;
  logic [10:0] sum, sum_d;
  logic [10:0] error_lower, error_d;
  logic        last_cycle, slow;
  logic [4:0]  result_d, lower, winner;
  logic [10:0] winner_error;

  assign sum_d      = sum + {8'd0, delta};
  assign last_cycle = run && counting && (timer == 9'd1);
  assign slow       = (sum_d < 11'(SHORT_CYCLES));
  assign result_d   = slow ? (result | (5'd1 << bit_index)) : result;
  assign lower      = (result_d == 5'd31) ? 5'd30 : result_d;
  assign error_d    = (sum_d > 11'(LONG_CYCLES)) ? sum_d - 11'(LONG_CYCLES)
                                                  : 11'(LONG_CYCLES) - sum_d;
  // ties go to the lower band
  assign winner       = (error_d < error_lower) ? band_try : band_try - 5'd1;
  assign winner_error = (error_d < error_lower) ? error_d : error_lower;

  always_comb begin
    band_we   = start || last_cycle;
    band_next = band_try;
    done      = 1'b0;
    fail      = 1'b0;
    if (start)
      band_next = BAND_MID;
    else if (last_cycle && !fine)
      band_next = (bit_index == 3'd0) ? lower : result_d | (5'd1 << (bit_index - 3'd1));
    else if (last_cycle && !upper)
      band_next = band_try + 5'd1;
    else if (last_cycle) begin
      band_next = winner;
      done      = 1'b1;
      fail      = (winner_error > 11'(FAIL_COUNT));
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counting    <= 1'b0;
      fine        <= 1'b0;
      upper       <= 1'b0;
      bit_index   <= 3'd4;
      result      <= 5'd0;
      timer       <= 9'd0;
      sum         <= 11'd0;
      error_lower <= 11'd0;
    end else if (start) begin
      counting    <= 1'b0;
      fine        <= 1'b0;
      upper       <= 1'b0;
      bit_index   <= 3'd4;
      result      <= 5'd0;
      timer       <= 9'(SETTLE_CYCLES + START_CYCLES);
      sum         <= 11'd0;
    end else if (run) begin
      if (!counting) begin
        // settling
        if (timer == 9'd1) begin
          counting <= 1'b1;
          timer    <= fine ? 9'(LONG_CYCLES) : 9'(SHORT_CYCLES);
          sum      <= 11'd0;
        end else
          timer <= timer - 9'd1;
      end else if (!last_cycle) begin
        sum   <= sum_d;
        timer <= timer - 9'd1;
      end else begin
        // a count ends: choose the next band
        counting <= 1'b0;
        timer    <= 9'(SETTLE_CYCLES);
        if (!fine) begin
          result <= result_d;
          if (bit_index == 3'd0)
            fine <= 1'b1;
          else
            bit_index <= bit_index - 3'd1;
        end else if (!upper) begin
          upper       <= 1'b1;
          error_lower <= error_d;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band_try <= BAND_MID;
    else if (band_we)
      band_try <= band_next;
  end
endmodule
