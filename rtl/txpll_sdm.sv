`timescale 1ns/1ps
// txpll_sdm: first-order sigma-delta on the accumulator's 3 fractional bits.
//
// The DAC takes 11 bits; the accumulator keeps 3 more below its LSB. Each ref
// cycle the fraction is added into a 3-bit error register, and the carry out of
// that sum is added to the integer part:
//
//   s      = err + frac(acc)          (4 bits)
//   code   = int(acc) + s[3]
//   err   <= s[2:0]
//
// For a constant accumulator the carry is high on exactly frac of any 8
// consecutive cycles, so the code's mean over 8 cycles is the accumulator's value
// (the architecture's Loop section: +-1 LSB limit cycle instead of +-4 LSB).
// The integer part is at most 2047 with a zero fraction (txpll_integ saturates
// there), so int + carry never exceeds 2047.
module txpll_sdm #(
  parameter logic [10:0] CODE_RST = 11'd1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clr,       // clears the error register (preset writes)
  input  logic [13:0] acc_d,     // accumulator value taken on this edge, 1/8 LSB units
  output logic [10:0] code       // registered DAC code
);
  logic [2:0] err;
  logic [3:0] s;

  assign s = {1'b0, err} + {1'b0, acc_d[2:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      err  <= 3'd0;
      code <= CODE_RST;
    end else begin
      err  <= clr ? 3'd0 : s[2:0];
      code <= acc_d[13:3] + {10'd0, (clr ? 1'b0 : s[3])};
    end
  end
endmodule
