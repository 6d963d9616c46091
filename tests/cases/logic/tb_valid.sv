`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_valid.sv: no code step before the retiming flop's first valid decision
// ---------------------------------------------------------------------------
module tb_valid;
`include "tb_common.svh"

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    write_reg(2'd1, 16'd12);
    write_reg(2'd2, 16'd1000);

    // sign forced wrong and not valid, as after SEARCH or standby with pen low
    valid = 1'b0;
    sign  = 1'b0;
    start(2'd2);
    repeat (12) begin
      @(posedge clk); #1;
      check(code == 11'd1000, "code moved on a sign that is not valid");
    end

    // the first decision: valid rises with a late sign, resynchronised on ref's fall
    @(negedge clk);
    valid = 1'b1;
    sign  = 1'b1;
    @(posedge clk); #1;
    check(code > 11'd1000, "code did not rise on the first valid late sign");
    finish("tb_valid");
  end
endmodule
