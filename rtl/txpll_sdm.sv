`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_sdm.sv: first-order sigma-delta on the code's fraction
// ---------------------------------------------------------------------------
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

  // error plus fraction, whose carry raises the code
  assign s = {1'b0, err} + {1'b0, acc_d[2:0]};

  // txpll_integ saturates at 2047 with a zero fraction, so int + carry never exceeds 2047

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
