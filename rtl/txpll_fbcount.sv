`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// txpll_fbcount.sv: fb edges counted in each reference cycle
// ---------------------------------------------------------------------------
module txpll_fbcount (
  input  logic       fb,          // the divider's output
  input  logic       clk_fall,    // gated clock that rises at ref's fall
  input  logic       rst_n,
  output logic [2:0] delta,       // fb edges in the cycle before last
  output logic       delta_valid  // the samples behind delta were all taken since reset
);
  logic [2:0] gray, gray_meta, gray_sync, gray_last;
  logic [1:0] fill;

  function automatic logic [2:0] to_binary(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  function automatic logic [2:0] to_gray(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  // fb domain
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      gray <= 3'd0;
    else
      gray <= to_gray(to_binary(gray) + 3'd1);
  end

  // two flops on ref's fall, then the previous sample
  // Only one bit of the Gray count moves at an fb edge, so a sample taken during
  // the edge reads either count.
  always_ff @(posedge clk_fall or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 3'd0;
      gray_sync <= 3'd0;
      gray_last <= 3'd0;
      fill      <= 2'd0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (fill != 2'd3)
        fill <= fill + 2'd1;
    end
  end

  assign delta       = to_binary(gray_sync) - to_binary(gray_last);
  assign delta_valid = (fill == 2'd3);
endmodule
