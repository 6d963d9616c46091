`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_sdm.sv: dither of txpll_sdm on a constant accumulator
// ---------------------------------------------------------------------------
module tb_sdm;
  logic        clk = 1'b0, rst_n = 1'b1, clr = 1'b0;
  logic [13:0] acc_d = 14'd0;
  logic [10:0] code;
  integer      errors = 0, i, f, n, sum;
  integer      ints [0:3];  // integer parts: both rails' neighbours and mid-range
  integer      hist [0:23];

  always #10 clk = ~clk;

  txpll_sdm dut (.clk, .rst_n, .clr, .acc_d, .code);

  initial begin
    ints[0] = 0; ints[1] = 1; ints[2] = 1000; ints[3] = 2046;
    #0.5 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    for (i = 0; i < 4; i++)
      for (f = 0; f < 8; f++) begin
        // no clear between settings: the error register starts where it was
        @(negedge clk) acc_d = ints[i] * 8 + f;
        for (n = 0; n < 24; n++) begin
          @(posedge clk); #1;
          hist[n] = code;
          if (code != ints[i] && code != ints[i] + 1) begin
            errors++;
            $display("FAIL int %0d frac %0d: code %0d", ints[i], f, code);
          end
        end
        for (n = 0; n + 8 <= 24; n++) begin
          sum = 0;
          for (int m = n; m < n + 8; m++) sum += hist[m];
          if (sum != 8 * ints[i] + f) begin
            errors++;
            $display("FAIL int %0d frac %0d: 8-cycle sum %0d from cycle %0d", ints[i], f, sum, n);
          end
        end
      end
    if (errors == 0) $display("PASS tb_sdm");
    else $display("FAIL tb_sdm: %0d errors", errors);
    $finish;
  end
endmodule
